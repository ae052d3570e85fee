"""Typed records read from the cell YAML, checked before anything is drawn."""

from dataclasses import dataclass
from pathlib import Path

import yaml

from . import kit, patterns


class BuildError(Exception):
    """Bad input: one line naming the file and the entry."""

    def __init__(self, path, entry: str, message: str):
        super().__init__(f"{path}: {entry}: {message}")


@dataclass(frozen=True)
class Device:
    key: str          # letter used in the unit sequences
    name: str
    gate: str
    source: str
    drain: str
    units: int


@dataclass(frozen=True)
class Cell:
    name: str
    path: str
    primitive: str
    kind: kit.DeviceKind
    w: int            # nm, each finger
    l: int            # nm
    fingers: int      # each unit
    devices: tuple[Device, ...]
    pattern: str      # a pattern name, or "explicit"
    rows: tuple[str, ...]
    dummies: int      # dummy fingers at each row end
    dummy_net: str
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
        names += [self.dummy_net, self.ring_net, self.bulk]
        return list(dict.fromkeys(names))


PRIMITIVES = {
    "current_mirror": {
        "required": ("primitive", "device", "w", "l", "fingers", "units", "pattern", "dummies",
                     "dummy_net", "ring", "ring_net", "matched", "ports"),
        "optional": ("rows", "gate", "source", "bulk"),
    },
}
UNIT_REQUIRED = ("device", "drain", "count")
UNIT_OPTIONAL = ("gate", "source")


def load(path) -> Cell:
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
        return _cell(path, name, fields)
    except patterns.PatternError as error:
        raise BuildError(path, name, str(error)) from None
    except _FieldError as error:
        raise BuildError(path, name, str(error)) from None


class _FieldError(ValueError):
    pass


def _cell(path: Path, name: str, fields) -> Cell:
    if not isinstance(fields, dict):
        raise _FieldError("entry must be a mapping of fields")
    primitive = fields.get("primitive")
    if primitive not in PRIMITIVES:
        raise _FieldError(f"unknown primitive '{primitive}' (known: {', '.join(PRIMITIVES)})")
    _check_keys(fields, PRIMITIVES[primitive], "")

    model = _text(fields, "device")
    if model not in kit.DEVICES:
        raise _FieldError(f"unknown device '{model}' (known: {', '.join(kit.DEVICES)})")
    kind = kit.DEVICES[model]

    w = _length(fields, "w")
    l = _length(fields, "l")
    if w < kind.min_w:
        raise _FieldError(f"w {w / 1000} um is under the {kind.min_w / 1000} um minimum of {model}")
    if l < kind.min_l:
        raise _FieldError(f"l {l / 1000} um is under the {kind.min_l / 1000} um minimum of {model}")
    fingers = _count(fields, "fingers", 1)
    dummies = _count(fields, "dummies", 1)

    ring = _text(fields, "ring")
    if ring != kind.ring:
        raise _FieldError(f"ring '{ring}' does not suit {model}; it needs a {kind.ring} ring")

    units = fields["units"]
    if not isinstance(units, dict) or not units:
        raise _FieldError("units must map a unit key to its device")
    devices = []
    for key, unit in units.items():
        devices.append(_device(str(key), unit, fields))
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise _FieldError("two units name the same device")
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

    if fingers % 2:
        # odd fingers end a unit on its drain, which its neighbour cannot share
        raise _FieldError(f"fingers must be even so that neighbouring units share a source, not {fingers}")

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

    ring_net = _text(fields, "ring_net")
    cell = Cell(
        name=name, path=str(path), primitive=primitive, kind=kind, w=w, l=l, fingers=fingers,
        devices=tuple(devices), pattern=pattern, rows=tuple(rows), dummies=dummies,
        dummy_net=_text(fields, "dummy_net"), ring=ring, ring_net=ring_net,
        bulk=_text(fields, "bulk") if "bulk" in fields else ring_net,
        ports=tuple(_ports(fields)), matched=tuple(groups))

    missing = [port for port in cell.ports if port not in cell.nets]
    if missing:
        raise _FieldError(f"ports {', '.join(missing)} are on no net of the cell")
    return cell


def _device(key: str, unit, fields) -> Device:
    if len(key) != 1 or not key.isalnum():
        raise _FieldError(f"unit key '{key}' must be one letter or digit")
    if not isinstance(unit, dict):
        raise _FieldError(f"unit {key} must be a mapping")
    _check_keys(unit, {"required": UNIT_REQUIRED, "optional": UNIT_OPTIONAL}, f"unit {key}: ")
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


def _length(fields: dict, field: str) -> int:
    value = fields[field]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise _FieldError(f"field '{field}' must be a positive length in um, not {value!r}")
    nanometres = value * 1000
    if abs(nanometres - kit.snap(nanometres)) > 1e-6:
        raise _FieldError(f"field '{field}' = {value} um is off the {kit.GRID} nm grid")
    return kit.snap(nanometres)


def _ports(fields: dict) -> list[str]:
    ports = fields["ports"]
    if not isinstance(ports, list) or not ports:
        raise _FieldError("ports must list the cell's pins")
    names = [_text({"port": port}, "port") for port in ports]
    if len(set(names)) != len(names):
        raise _FieldError("ports lists a pin twice")
    return names
