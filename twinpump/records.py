"""Typed records read from the cell YAML, checked before anything is drawn."""

from dataclasses import dataclass, replace
from pathlib import Path

import yaml

from . import kit, patterns


class BuildError(Exception):
    """Bad input: one line naming the file and the entry."""

    def __init__(self, path, entry: str, message: str):
        super().__init__(f"{path}: {entry}: {message}")


@dataclass(frozen=True)
class Device:
    """A device of a mirror or a steering pair, placed as `units` units of the cell's fingers."""
    key: str
    name: str
    gate: str
    source: str
    drain: str
    units: int


@dataclass(frozen=True)
class Tier:
    """One device of a cascode stack, from the source end up."""
    name: str
    gate: str
    l: int


@dataclass(frozen=True)
class Cell:
    name: str
    path: str
    primitive: str
    kind: kit.DeviceKind
    w: int                      # nm, each finger
    l: int                      # nm, every finger of a mirror or pair; 0 for a stack
    fingers: int                # each unit
    devices: tuple[Device, ...]
    tiers: tuple[Tier, ...]     # a stack's devices
    chain: tuple[str, ...]      # a stack's diffusion nets, one more than its tiers
    pattern: str
    rows: tuple[str, ...]
    dummies: int
    dummy_net: str              # dummy gates and outer diffusion at the row ends
    ring: str
    ring_net: str
    bulk: str
    ports: tuple[str, ...]
    matched: tuple[tuple[str, tuple[str, ...]], ...]

    def device(self, key: str) -> Device:
        return next(device for device in self.devices if device.key == key)

    @property
    def nets(self) -> list[str]:
        names = []
        for device in self.devices:
            names += [device.gate, device.source, device.drain]
        names += [tier.gate for tier in self.tiers] + list(self.chain)
        names += [self.dummy_net, self.ring_net, self.bulk]
        return list(dict.fromkeys(names))


@dataclass(frozen=True)
class Placed:
    """An instance of another cell inside a composite."""
    name: str
    cell: str
    nets: tuple[str, ...]       # in the order of that cell's ports


@dataclass(frozen=True)
class Loose:
    """A kit device placed directly in a composite."""
    name: str
    model: str
    terminals: tuple[str, ...]
    w: int
    l: int
    ng: int


@dataclass(frozen=True)
class Stage:
    """Loose transistors on one well drawn as one row, each joining the next on a shared diffusion."""
    name: str
    devices: tuple[Loose, ...]

    @property
    def model(self) -> str:
        return self.devices[0].model

    @property
    def bulk(self) -> str:
        return self.devices[0].terminals[3]


@dataclass(frozen=True)
class Ratio:
    """Transistors of a composite on the gate and source of a matched group, at a size that fits no unit of it."""
    cell: str                   # primitive that holds the group, placed below or beside the composite
    group: str
    devices: tuple[str, ...]    # loose transistors, by path from the composite (bias.tail)


@dataclass(frozen=True)
class Composite:
    name: str
    path: str
    primitive: str
    ports: tuple[str, ...]
    instances: tuple[Placed, ...]
    devices: tuple[Loose, ...]
    cells: tuple[str, ...]      # every cell used below, deepest first
    ratio: tuple[Ratio, ...] = ()
    floorplan: tuple[tuple, ...] = ()     # rows from the top, parts from the left, a tuple of names a column
    stages: tuple[Stage, ...] = ()

    @property
    def parts(self) -> list:
        """Stages and the loose devices outside them, capacitors left out, each stage where its first device is."""
        staged = {device.name: stage for stage in self.stages for device in stage.devices}
        found = []
        for device in self.devices:
            if device.model == "cap_cmim":
                continue
            part = staged.get(device.name, device)
            if part not in found:
                found.append(part)
        return found

    @property
    def nets(self) -> list[str]:
        names = [net for placed in self.instances for net in placed.nets]
        names += [net for device in self.devices for net in device.terminals]
        return list(dict.fromkeys(names))


# mirrors and steering pairs are both rows of units
UNIT_ROW_FIELDS = {
    "required": ("primitive", "device", "w", "l", "fingers", "units", "pattern", "dummies",
                 "dummy_net", "ring", "ring_net", "matched", "ports"),
    "optional": ("rows", "gate", "source", "bulk"),
}
ROW_FIELDS = {
    "current_mirror": UNIT_ROW_FIELDS,
    "steering_pair": UNIT_ROW_FIELDS,
    "cascode_stack": {
        "required": ("primitive", "device", "w", "stack", "chain", "units", "dummies", "dummy_net",
                     "ring", "ring_net", "ports"),
        "optional": ("rows", "bulk"),
    },
}
COMPOSITE_FIELDS = {"required": ("primitive", "ports"), "optional": ("instances", "devices", "ratio", "stages", "floorplan")}
UNIT_FIELDS = {"required": ("device", "drain", "count"), "optional": ("gate", "source")}
TIER_FIELDS = {"required": ("device", "gate", "l"), "optional": ()}
PRIMITIVES = tuple(ROW_FIELDS) + ("composite",)

# kit devices that a composite may place directly, with their terminals
LOOSE = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "cap_cmim": ("plus", "minus"),
    "rppd": ("plus", "minus", "bulk"),
}
PASSIVE_MIN = {"cap_cmim": 1140, "rppd": 500}      # kit minimum side of each passive


def load(path, _seen=()):
    path = Path(path)
    entry = path.stem
    try:
        text = path.read_text()
    except OSError as error:
        raise BuildError(path, entry, f"cannot read the file ({error.strerror})") from None
    try:
        document = yaml.safe_load(text)
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f" at line {mark.line + 1}" if mark else ""
        problem = getattr(error, "problem", None) or "unreadable"
        raise BuildError(path, entry, f"garbled YAML{where}: {problem}") from None

    if not isinstance(document, dict) or len(document) != 1:
        raise BuildError(path, entry, "the file must hold exactly one cell entry")
    name, fields = next(iter(document.items()))
    if name != entry:
        raise BuildError(path, name, f"entry name must match the file name '{entry}'")
    try:
        if not isinstance(fields, dict):
            raise _FieldError("entry must be a mapping of fields")
        primitive = fields.get("primitive")
        if primitive == "composite":
            return _composite(path, name, fields, _seen + (name,))
        if primitive in ROW_FIELDS:
            return _row_cell(path, name, fields)
        raise _FieldError(f"unknown primitive '{primitive}' (known: {', '.join(PRIMITIVES)})")
    except (patterns.PatternError, _FieldError) as error:
        raise BuildError(path, name, str(error)) from None


class _FieldError(ValueError):
    pass


def _row_cell(path: Path, name: str, fields: dict) -> Cell:
    primitive = fields["primitive"]
    _check_keys(fields, ROW_FIELDS[primitive], "")

    model = _text(fields, "device")
    if model not in kit.DEVICES:
        raise _FieldError(f"unknown device '{model}' (known: {', '.join(kit.DEVICES)})")
    kind = kit.DEVICES[model]
    w = _length(fields, "w", kind.min_w, model)
    dummies = _count(fields, "dummies", 1)
    ring = _text(fields, "ring")
    if ring != kind.ring:
        raise _FieldError(f"ring '{ring}' does not suit {model}; it needs a {kind.ring} ring")
    ring_net = _text(fields, "ring_net")
    dummy_net = _text(fields, "dummy_net")

    if primitive == "cascode_stack":
        l, fingers, devices, groups = 0, 1, (), ()
        tiers, chain, rows = _stack(fields, kind, model)
        pattern = "stack"
    else:
        l = _length(fields, "l", kind.min_l, model)
        fingers = _count(fields, "fingers", 1)
        tiers, chain = (), ()
        devices, pattern, rows, groups = _units(fields, primitive)
        for index, sequence in enumerate(rows):
            try:
                unit_diffusions(devices, fingers, sequence)
            except ValueError as error:
                raise _FieldError(f"row {index}: {error}") from None

    cell = Cell(
        name=name, path=str(path), primitive=primitive, kind=kind, w=w, l=l, fingers=fingers,
        devices=devices, tiers=tiers, chain=chain, pattern=pattern, rows=tuple(rows), dummies=dummies,
        dummy_net=dummy_net,
        ring=ring, ring_net=ring_net, bulk=_text(fields, "bulk") if "bulk" in fields else ring_net,
        ports=tuple(_ports(fields)), matched=groups)

    missing = [port for port in cell.ports if port not in cell.nets]
    if missing:
        raise _FieldError(f"ports {', '.join(missing)} are on no net of the cell")
    if dummy_net not in cell.ports:
        # a dummy on a net of its own would float, so it goes on a rail that the cell brings out
        raise _FieldError(f"dummy_net {dummy_net} is no port of the cell; tie the dummies to a rail among"
                          f" {', '.join(cell.ports)}")
    for index, sequence in enumerate(cell.rows):
        diffusions = row_diffusions(cell, sequence)
        _dummies_stay_off(cell, index, diffusions)
        last = None if cell.tiers else cell.device(sequence[-1])
        if last and diffusions[-1] != last.source:
            raise _FieldError(f"row {index}: the row ends on {diffusions[-1]}, the drain of {last.name},"
                              " not on its source")
    return cell


def _dummies_stay_off(cell: Cell, index: int, diffusions: list[str]):
    """A dummy's gate and outer diffusion sit on dummy_net and its inner diffusion is the row's end.
    It is off only when dummy_net is the ring's net (the body) or that end's own net."""
    for end, net in (("starts", diffusions[0]), ("ends", diffusions[-1])):
        if cell.dummy_net not in (cell.ring_net, net):
            allowed = net if net == cell.ring_net else f"{net} or on the ring's net {cell.ring_net}"
            raise _FieldError(f"dummy_net {cell.dummy_net} would turn the dummies on: row {index} {end} on {net},"
                              f" so its dummies must sit on {allowed}")


def row_diffusions(cell: Cell, sequence: str) -> list[str]:
    """Net of every diffusion along one row of `cell` as it will be drawn, before the dummies."""
    if not cell.tiers:
        return unit_diffusions(cell.devices, cell.fingers, sequence)
    diffusions = []
    for place in range(len(sequence)):
        # every other stack unit is mirrored, so neighbours share their end diffusion
        chain = cell.chain if place % 2 == 0 else cell.chain[::-1]
        diffusions += list(chain[1:]) if diffusions else list(chain)
    return diffusions


def unit_diffusions(devices, fingers: int, sequence: str) -> list[str]:
    """Net of every diffusion along a row of units, which must share each diffusion on one net;
    ValueError otherwise."""
    by_key = {device.key: device for device in devices}
    diffusions, previous = [], None
    for key in sequence:
        device = by_key[key]
        if not diffusions:
            diffusions.append(device.source)
        start = diffusions[-1]
        if start not in (device.source, device.drain):
            raise ValueError(f"units {previous.name} and {device.name} would share a diffusion on {start},"
                             f" which is neither source nor drain of {device.name}")
        other = device.drain if start == device.source else device.source
        diffusions += [other if finger % 2 == 0 else start for finger in range(fingers)]
        previous = device
    return diffusions


def _units(fields: dict, primitive: str):
    units = fields["units"]
    if not isinstance(units, dict) or not units:
        raise _FieldError("units must map a unit key to its device")
    devices = tuple(_device(str(key), unit, fields) for key, unit in units.items())
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise _FieldError("two units name the same device")
    if primitive == "steering_pair":
        if len(devices) != 2:
            raise _FieldError(f"a steering pair has two devices, not {len(devices)}")
        if devices[0].source != devices[1].source or devices[0].gate == devices[1].gate:
            raise _FieldError("a steering pair shares its source and drives its two gates apart")
    counts = {device.key: device.units for device in devices}

    pattern = fields["pattern"]
    if isinstance(pattern, str):
        rows = patterns.expand(pattern, counts, _count(fields, "rows", 1, default=1))
    elif isinstance(pattern, list):
        if "rows" in fields:
            raise _FieldError("rows goes with a named pattern; explicit rows are counted as written")
        rows = patterns.parse_rows(pattern, counts)
        pattern = "explicit"
    else:
        raise _FieldError("pattern must be a pattern name or a list of unit sequences")

    matched = fields["matched"]
    if not isinstance(matched, dict) or not matched:
        raise _FieldError("matched must map a group name to the devices it matches")
    groups = []
    for group, members in matched.items():
        if not isinstance(members, list) or len(members) < 2:
            raise _FieldError(f"matched group '{group}' must list two or more devices")
        unknown = [member for member in members if member not in names]
        if unknown:
            raise _FieldError(f"matched group '{group}' names unknown devices {', '.join(map(str, unknown))}")
        groups.append((str(group), tuple(members)))
    return devices, pattern, rows, tuple(groups)


def _stack(fields: dict, kind: kit.DeviceKind, model: str):
    stack = fields["stack"]
    if not isinstance(stack, list) or not stack:
        raise _FieldError("stack must list its devices from the source end up")
    tiers = []
    for index, tier in enumerate(stack):
        if not isinstance(tier, dict):
            raise _FieldError(f"stack device {index} must be a mapping")
        _check_keys(tier, TIER_FIELDS, f"stack device {index}: ")
        tiers.append(Tier(_text(tier, "device"), _text(tier, "gate"), _length(tier, "l", kind.min_l, model)))
    if len({tier.name for tier in tiers}) != len(tiers):
        raise _FieldError("two stack devices have the same name")
    chain = fields["chain"]
    if not isinstance(chain, list) or len(chain) != len(tiers) + 1:
        raise _FieldError(f"chain must list the {len(tiers) + 1} diffusion nets of the stack, bottom first")
    chain = tuple(_text({"net": net}, "net") for net in chain)
    units = _count(fields, "units", 1)
    rows = _count(fields, "rows", 1, default=1)
    if units % rows:
        raise _FieldError(f"{units} stack units do not fill {rows} rows evenly")
    return tuple(tiers), chain, ["S" * (units // rows)] * rows


def _composite(path: Path, name: str, fields: dict, seen: tuple) -> Composite:
    _check_keys(fields, COMPOSITE_FIELDS, "")
    ports = tuple(_ports(fields))
    instances, cells = [], []
    for instance, spec in (fields.get("instances") or {}).items():
        if not isinstance(spec, dict) or set(spec) != {"cell", "nets"}:
            raise _FieldError(f"instance {instance} must give exactly its cell and its nets")
        child_name = _text(spec, "cell")
        if child_name in seen:
            raise _FieldError(f"instance {instance} places {child_name}, which contains this cell")
        child_path = path.parent / f"{child_name}.yaml"
        if not child_path.is_file():
            raise _FieldError(f"instance {instance} places {child_name}, which has no file {child_path}")
        child = load(child_path, seen)
        nets = spec["nets"]
        if not isinstance(nets, dict):
            raise _FieldError(f"instance {instance}: nets must map each port of {child_name} to a net")
        unknown = [port for port in nets if port not in child.ports]
        missing = [port for port in child.ports if port not in nets]
        if unknown or missing:
            raise _FieldError(f"instance {instance} of {child_name}: "
                              + "; ".join(filter(None, [unknown and f"unknown ports {', '.join(map(str, unknown))}",
                                                        missing and f"unconnected ports {', '.join(missing)}"])))
        connected = tuple(_text({"net": nets[port]}, "net") for port in child.ports)
        instances.append(Placed(_text({"instance": instance}, "instance"), child_name, connected))
        if isinstance(child, Composite):
            cells += [cell for cell in child.cells if cell not in cells]
        if child_name not in cells:
            cells.append(child_name)

    devices = []
    for device, spec in (fields.get("devices") or {}).items():
        devices.append(_loose(_text({"device": device}, "device"), spec))
    names = [placed.name for placed in instances] + [device.name for device in devices]
    if len(set(names)) != len(names):
        raise _FieldError("two instances or devices have the same name")
    if not names:
        raise _FieldError("a composite must place at least one instance or device")

    composite = Composite(name=name, path=str(path), primitive="composite", ports=ports,
                          instances=tuple(instances), devices=tuple(devices), cells=tuple(cells))
    missing = [port for port in ports if port not in composite.nets]
    if missing:
        raise _FieldError(f"ports {', '.join(missing)} are on no net of the cell")
    if "ratio" in fields:
        composite = replace(composite, ratio=_ratio(path, composite, fields["ratio"], seen))
    if "stages" in fields:
        composite = replace(composite, stages=_stages(composite, fields["stages"]))
    if "floorplan" in fields:
        composite = replace(composite, floorplan=_floorplan(composite, fields["floorplan"]))
    return composite


def _stages(composite: Composite, entries) -> tuple[Stage, ...]:
    if not isinstance(entries, dict) or not entries:
        raise _FieldError("stages must map each stage name to a list of two or more loose transistors")
    loose = {device.name: device for device in composite.devices if device.model in kit.DEVICES}
    taken = {placed.name for placed in composite.instances} | {device.name for device in composite.devices}
    stages, seen = [], set()
    for name, members in entries.items():
        name = _text({"stage": name}, "stage")
        if name in taken:
            raise _FieldError(f"stage {name} has the name of an instance, a device or another stage")
        taken.add(name)
        if not isinstance(members, list) or len(members) < 2 or not all(isinstance(m, str) for m in members):
            raise _FieldError(f"stage {name} must list two or more loose transistors by name")
        unknown = [member for member in members if member not in loose]
        if unknown:
            raise _FieldError(f"stage {name}: {', '.join(unknown)} is no loose transistor of the cell")
        twice = [member for member in members if member in seen or members.count(member) > 1]
        if twice:
            raise _FieldError(f"stage {name}: {twice[0]} is in a stage already")
        seen.update(members)
        devices = tuple(loose[member] for member in members)
        first = devices[0]
        for device in devices[1:]:
            if (device.model, device.terminals[3], device.l, device.w // device.ng) != \
                    (first.model, first.terminals[3], first.l, first.w // first.ng):
                raise _FieldError(f"stage {name}: {device.name} differs from {first.name} in model, bulk,"
                                  " length or finger width")
        try:
            stage_plan(devices)
        except ValueError as error:
            raise _FieldError(f"stage {name}: {error}") from None
        stages.append(Stage(name, devices))
    return tuple(stages)


def stage_plan(devices) -> tuple[list[str], list[tuple[str, str]]]:
    """Net of every diffusion of a stage from left to right, and the device and gate net of every
    finger; ValueError when two neighbours share no diffusion or the stage has over two gate nets."""
    gates = list(dict.fromkeys(device.terminals[1] for device in devices))
    if len(gates) > 2:
        raise ValueError(f"{len(gates)} gate nets ({', '.join(gates)}); a row contacts two at most")
    diffusions, fingers = [], []
    for number, device in enumerate(devices):
        drain, gate, source, _ = device.terminals
        if gate in (drain, source):
            raise ValueError(f"{device.name} has its gate on its own diffusion")
        if number == 0:
            after = devices[1].terminals
            ends = [(source, drain), (drain, source)]
            fitting = [(start, other) for start, other in ends
                       if (start if device.ng % 2 == 0 else other) in (after[0], after[2])]
            if not fitting:
                raise ValueError(f"{device.name} cannot end on a diffusion of {devices[1].name}")
            start, other = fitting[0]
        else:
            start = diffusions[-1]
            if start not in (drain, source):
                raise ValueError(f"{devices[number - 1].name} and {device.name} share no diffusion")
            other = drain if start == source else source
            diffusions.pop()
        for place in range(device.ng + 1):
            diffusions.append(start if place % 2 == 0 else other)
        fingers += [(device.name, gate)] * device.ng
    return diffusions, fingers


def _floorplan(composite: Composite, rows) -> tuple[tuple, ...]:
    """Rows of parts that place every instance, stage and loose device but the capacitors exactly
    once; a part is a name, or a list of names that stand in one column from the bottom up."""
    if not isinstance(rows, list) or not rows or not all(isinstance(row, list) and row for row in rows):
        raise _FieldError("floorplan must be a list of rows, each a list of parts by name")
    names = []
    for entry in (entry for row in rows for entry in row):
        column = entry if isinstance(entry, list) else [entry]
        bad = [name for name in column if not isinstance(name, str)]
        if bad or not column:
            raise _FieldError(f"floorplan: {(bad or [entry])[0]!r} is no part name")
        names += column
    parts = [placed.name for placed in composite.instances]
    parts += [part.name for part in composite.parts]
    unknown = [name for name in names if name not in parts]
    if unknown:
        raise _FieldError(f"floorplan names {', '.join(unknown)}, which the cell does not place"
                          " (capacitors lie over the cell and take no place in a row)")
    twice = [name for name in dict.fromkeys(names) if names.count(name) > 1]
    if twice:
        raise _FieldError(f"floorplan names {', '.join(twice)} more than once")
    missing = [name for name in parts if name not in names]
    if missing:
        raise _FieldError(f"floorplan leaves out {', '.join(missing)}")
    return tuple(tuple(tuple(entry) if isinstance(entry, list) else entry for entry in row) for row in rows)


def loose_transistors(composite: Composite) -> dict[str, Loose]:
    """Loose transistors of a composite and of the composites that it places, by path from the composite."""
    found = {device.name: device for device in composite.devices if device.model in kit.DEVICES}
    for placed in composite.instances:
        child = load(Path(composite.path).parent / f"{placed.cell}.yaml")
        if isinstance(child, Composite):
            found.update({f"{placed.name}.{name}": device for name, device in loose_transistors(child).items()})
    return found


def _ratio(path: Path, composite: Composite, entries, seen: tuple) -> tuple[Ratio, ...]:
    if not isinstance(entries, dict) or not entries:
        raise _FieldError("ratio must map a matched group, written cell.group, to a list of its ratio devices")
    transistors = loose_transistors(composite)
    ratios, listed = [], set()
    for key, names in entries.items():
        parts = key.split(".") if isinstance(key, str) else []
        if len(parts) != 2 or not all(part and part.replace("_", "").isalnum() for part in parts):
            raise _FieldError(f"ratio entry {key!r} must name a matched group as cell.group")
        cell_name, group = parts
        if cell_name in seen:
            raise _FieldError(f"ratio entry {key}: {cell_name} contains this cell")
        cell_path = path.parent / f"{cell_name}.yaml"
        if not cell_path.is_file():
            raise _FieldError(f"ratio entry {key}: {cell_name} has no file {cell_path}")
        cell = load(cell_path, seen)
        if isinstance(cell, Composite) or group not in dict(cell.matched):
            known = ", ".join(name for name, _ in getattr(cell, "matched", ())) or "none"
            raise _FieldError(f"ratio entry {key}: {cell_name} has no matched group {group} (groups: {known})")
        if cell_name not in composite.cells:
            # a group beside the cell reaches it only through the ports
            reach = [device for device in cell.devices if device.name in dict(cell.matched)[group]
                     and device.gate in composite.ports and device.source in composite.ports]
            if not reach:
                raise _FieldError(f"ratio entry {key}: {cell_name} is not placed here, and no device of the group"
                                  f" has its gate and source on ports of {composite.name}")

        if not isinstance(names, list) or not names:
            raise _FieldError(f"ratio entry {key} must list the devices that are ratios to the group")
        for name in names:
            if not isinstance(name, str) or not name.replace("_", "").replace(".", "").isalnum():
                raise _FieldError(f"ratio entry {key}: {name!r} is no device name")
            if name not in transistors:
                what = "a passive device" if name in {device.name for device in composite.devices} else "no device"
                raise _FieldError(f"ratio entry {key}: {name} is {what}; a ratio device is a loose transistor"
                                  f" of {composite.name} or of a composite that it places")
            if name in listed:
                raise _FieldError(f"ratio entry {key}: {name} is listed twice")
            listed.add(name)
        ratios.append(Ratio(cell_name, group, tuple(names)))
    return tuple(ratios)


def _loose(name: str, spec) -> Loose:
    if not isinstance(spec, dict):
        raise _FieldError(f"device {name} must be a mapping")
    model = spec.get("device")
    if model not in LOOSE:
        raise _FieldError(f"device {name}: unknown device '{model}' (known: {', '.join(LOOSE)})")
    terminals = LOOSE[model]
    mos = model in kit.DEVICES
    known = {"required": ("device",) + terminals + ("w", "l") + (("ng",) if mos else ()), "optional": ()}
    _check_keys(spec, known, f"device {name}: ")
    nets = tuple(_text(spec, terminal) for terminal in terminals)
    if mos:
        kind = kit.DEVICES[model]
        ng = _count(spec, "ng", 1)
        w = _length(spec, "w", kind.min_w * ng, model)
        l = _length(spec, "l", kind.min_l, model)
        if (w // ng) % kit.GRID:
            raise _FieldError(f"device {name}: w / ng is off the {kit.GRID} nm grid")
    else:
        ng = 1
        w = _length(spec, "w", PASSIVE_MIN[model], model)
        l = _length(spec, "l", PASSIVE_MIN[model], model)
    return Loose(name, model, nets, w, l, ng)


def _device(key: str, unit, fields) -> Device:
    if len(key) != 1 or not key.isalnum():
        raise _FieldError(f"unit key '{key}' must be one letter or digit")
    if not isinstance(unit, dict):
        raise _FieldError(f"unit {key} must be a mapping")
    _check_keys(unit, UNIT_FIELDS, f"unit {key}: ")
    nets = {}
    for terminal in ("gate", "source"):
        if terminal in unit:
            nets[terminal] = _text(unit, terminal)
        elif terminal in fields:
            nets[terminal] = _text(fields, terminal)
        else:
            raise _FieldError(f"unit {key}: missing field '{terminal}' (here or for the whole cell)")
    return Device(key=key, name=_text(unit, "device"), gate=nets["gate"], source=nets["source"],
                  drain=_text(unit, "drain"), units=_count(unit, "count", 1))


def _check_keys(fields: dict, known: dict, prefix: str):
    for field in known["required"]:
        if field not in fields:
            raise _FieldError(f"{prefix}missing field '{field}'")
    for field in fields:
        if field not in known["required"] and field not in known["optional"]:
            raise _FieldError(f"{prefix}unknown field '{field}'")


def _text(fields: dict, field: str) -> str:
    value = fields[field]
    if not isinstance(value, str) or not value or not value.replace("_", "").isalnum():
        raise _FieldError(f"field '{field}' must be a net or device name, not {value!r}")
    return value


def _count(fields: dict, field: str, least: int, default=None) -> int:
    if field not in fields and default is not None:
        return default
    value = fields[field]
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise _FieldError(f"field '{field}' must be a whole number of {least} or more, not {value!r}")
    return value


def _length(fields: dict, field: str, least: int, model: str) -> int:
    value = fields[field]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise _FieldError(f"field '{field}' must be a positive length in um, not {value!r}")
    nanometres = value * 1000
    if abs(nanometres - kit.snap(nanometres)) > 1e-6:
        raise _FieldError(f"field '{field}' = {value} um is off the {kit.GRID} nm grid")
    nanometres = kit.snap(nanometres)
    if nanometres < least:
        raise _FieldError(f"{field} {value} um is under the {least / 1000} um minimum of {model}")
    return nanometres


def _ports(fields: dict) -> list[str]:
    ports = fields["ports"]
    if not isinstance(ports, list) or not ports:
        raise _FieldError("ports must list the cell's pins")
    names = [_text({"port": port}, "port") for port in ports]
    if len(set(names)) != len(names):
        raise _FieldError("ports lists a pin twice")
    return names
