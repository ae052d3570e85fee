"""Layout invariants of the built cells, read from the GDS with klayout.db and never simulated.

We extract the drawn fingers, diffusion rows and tap loops with their nets from the labels, then
hold them against the cell's YAML: matched centroids, dummies at every row end, closed and tied
guard rings. A composite's fingers are told apart by where its plan puts them, since its GDS
labels only the ports. A fourth check builds every YAML twice and compares the netlists byte for byte.
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import array, composite, kit, widespace
from .records import LOOSE, BuildError, Cell, Composite, Stage, load, stage_plan

INVARIANTS = ("centroid", "dummies", "guard_ring", "wide_space", "repeatable")

# layers above Metal3, from the kit's libs.tech/klayout/tech/sg13g2.map
UPPER = {
    "via3": (49, 0),
    "metal4": (50, 0),
    "metal4_text": (50, 25),
    "via4": (66, 0),
    "metal5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
}
LAYERS = {**kit.GDS, **UPPER}

# Layers that Magic writes but no check needs: the pins under labels, the rppd markers, EXTBlock,
# and the MIM plate with its Vmim cuts. A capacitor's top plate reaches its track through TopVia1
# beside the MIM, so leaving the plate out loses no net that the checks name.
LEFT_OUT = {(8, 2), (10, 2), (30, 2), (50, 2), (28, 0), (52, 0), (128, 0), (111, 0), (36, 0), (129, 0)}

CONNECTIONS = (("diffusion", "cont"), ("poly", "cont"), ("cont", "metal1"), ("metal1", "via1"),
               ("via1", "metal2"), ("metal2", "via2"), ("via2", "metal3"), ("metal3", "via3"),
               ("via3", "metal4"), ("metal4", "via4"), ("via4", "metal5"), ("metal5", "topvia1"),
               ("topvia1", "topmetal1"))
TEXTS = (("metal1", "metal1_text"), ("metal2", "metal2_text"), ("metal3", "metal3_text"),
         ("metal4", "metal4_text"))
SIDE_DEPTH = 2000           # nm into the ring from each inner edge, where its contacts are looked for
GAP_LIMIT = 2 * kit.RING_CONTACT_PITCH      # widest stretch of a ring side without a contact, in nm


class CheckError(RuntimeError):
    """A built file that is missing or cannot be read as it should."""


@dataclass(frozen=True)
class Finger:
    """One drawn gate: the channel under a poly stripe."""
    net: str
    sides: tuple[str, str]      # diffusion nets at both ends of the channel, left to right or bottom to top
    box: tuple[int, int, int, int]
    along_x: bool               # the channel runs along x, so the row's fingers follow each other in x
    row: int                    # index of the diffusion strip it crosses
    array: int                  # index of the ring around it, -1 when none

    @property
    def area(self) -> int:
        x0, y0, x1, y1 = self.box
        return (x1 - x0) * (y1 - y0)

    @property
    def centre(self) -> tuple[float, float]:
        x0, y0, x1, y1 = self.box
        return (x0 + x1) / 2, (y0 + y1) / 2


@dataclass(frozen=True)
class Loop:
    """Tap diffusion that holds no gate, meant to be a guard ring."""
    kind: str                   # ptap, ntap, or "" when the implant and well say neither
    holes: int
    metal_loops: int            # closed Metal1 loops over the tap
    diffusion_nets: tuple[str, ...]
    metal_nets: tuple[str, ...]
    gaps: tuple[tuple[str, int | None], ...]    # inner side, widest stretch without a contact (None: too short)
    box: tuple[int, int, int, int]
    hole: tuple[int, int, int, int]     # bounding box of the first hole, the box itself when none


@dataclass
class Drawn:
    fingers: list[Finger]
    rows: list[list[int]]       # finger indices of each row, in order along the channel
    loops: list[Loop]
    box: tuple[int, int, int, int]      # bounding box of the whole cell
    labels: frozenset = frozenset()     # text of every label read


@dataclass(frozen=True)
class Result:
    cell: str
    invariant: str
    verdict: str                # PASS or FAIL
    detail: str

    def line(self) -> str:
        return f"{self.cell} {self.invariant}: {self.verdict} {self.detail}"


# reading the GDS

def read(gds, cell: str) -> Drawn:
    """Fingers, rows and tap loops of the top cell `cell` in `gds`; CheckError if it cannot be read."""
    gds = Path(gds)
    if not gds.is_file():
        raise CheckError(f"{gds} is missing")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"{gds} is not a readable GDS: {str(error).splitlines()[0]}") from None
    if not layout.has_cell(cell):
        raise CheckError(f"{gds} holds no cell {cell}")
    top = layout.cell(cell)
    known = set(LAYERS.values()) | LEFT_OUT
    unknown = sorted(f"{info.layer}/{info.datatype}" for info in layout.layer_infos()
                     if (info.layer, info.datatype) not in known)
    if unknown:
        raise CheckError(f"{gds} has shapes on layer {', '.join(unknown)}, which the checks neither read nor leave out")

    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = sorted({name for pair in CONNECTIONS for name in pair} - {"diffusion", "poly"}) + ["activ", "psd", "nwell"]
    shapes = {name: extractor.make_layer(layout.layer(*LAYERS[name]), name) for name in layers}
    shapes["poly"] = extractor.make_layer(layout.layer(*LAYERS["gatpoly"]), "poly")
    gate = shapes["activ"] & shapes["poly"]
    shapes["diffusion"] = shapes["activ"] - shapes["poly"]
    extractor.register(shapes["diffusion"], "diffusion")
    for name in sorted({name for pair in CONNECTIONS for name in pair}):
        extractor.connect(shapes[name])
    for first, second in CONNECTIONS:
        extractor.connect(shapes[first], shapes[second])
    labels = set()
    for metal, text in TEXTS:
        index = layout.layer(*LAYERS[text])
        labels |= {label.string for label in kdb.Texts(top.begin_shapes_rec(index)).each()}
        extractor.connect(shapes[metal], extractor.make_text_layer(index, text))
    extractor.extract_netlist()

    def net(layer: str, point: kdb.Point) -> str:
        found = extractor.probe_net(shapes[layer], point)
        return found.expanded_name() if found is not None else ""

    activ = list(shapes["activ"].merged().each())
    gates = list(gate.merged().each())
    holding = [[index for index, polygon in enumerate(gates) if piece.inside(polygon.bbox().center())]
               for piece in activ]
    taps = [piece for piece, held in zip(activ, holding) if not held]
    loops = [_loop(piece, shapes, net) for piece in taps]

    fingers, rows = [], []
    for piece, held in zip(activ, holding):
        if not held:
            continue
        row = []
        for index in held:
            middle = gates[index].bbox().center()
            array = [number for number, tap in enumerate(taps) if _encloses(tap, middle)]
            fingers.append(_finger(gates[index], len(rows), array[0] if array else -1, net))
            row.append(len(fingers) - 1)
        if len({fingers[index].along_x for index in row}) != 1:
            raise CheckError(f"row {len(rows)} holds fingers turned both ways")
        across = 0 if fingers[row[0]].along_x else 1
        row.sort(key=lambda index: fingers[index].box[across])
        rows.append(row)
    box = top.bbox()
    return Drawn(fingers, rows, loops, (box.left, box.bottom, box.right, box.top), frozenset(labels))


def _finger(polygon: kdb.Polygon, row: int, array: int, net) -> Finger:
    box = polygon.bbox()
    where = f"gate at ({box.center().x / 1000:.3f}, {box.center().y / 1000:.3f}) um"
    if not polygon.is_box():
        raise CheckError(f"{where} is not a rectangle")
    middle = box.center()
    left, right = net("diffusion", kdb.Point(box.left - 1, middle.y)), net("diffusion", kdb.Point(box.right + 1, middle.y))
    below, above = net("diffusion", kdb.Point(middle.x, box.bottom - 1)), net("diffusion", kdb.Point(middle.x, box.top + 1))
    if left and right and not below and not above:
        sides, along_x = (left, right), True
    elif below and above and not left and not right:
        sides, along_x = (below, above), False
    else:
        raise CheckError(f"{where} has no diffusion on exactly two opposite sides")
    return Finger(net("poly", middle), sides, (box.left, box.bottom, box.right, box.top), along_x, row, array)


def _encloses(tap: kdb.Polygon, point: kdb.Point) -> bool:
    """True when `point` lies in one of the holes of `tap`."""
    for hole in range(tap.holes()):
        if kdb.Polygon([corner for corner in tap.each_point_hole(hole)]).inside(point):
            return True
    return False


def _loop(tap: kdb.Polygon, shapes: dict, net) -> Loop:
    region = kdb.Region(tap)
    if (region - shapes["psd"]).is_empty() and (region & shapes["nwell"]).is_empty():
        kind = "ptap"
    elif (region - shapes["nwell"]).is_empty() and (region & shapes["psd"]).is_empty():
        kind = "ntap"
    else:
        kind = ""

    metal = (shapes["metal1"] & region).merged()
    metal_loops = sum(1 for polygon in metal.each() if polygon.holes() == 1)
    pieces = [piece.bbox().center() for polygon in metal.each()
              for piece in kdb.Region(polygon).decompose_trapezoids_to_region().each()]
    metal_nets = tuple(sorted({net("metal1", point) for point in pieces}))
    diffusion_nets = tuple(sorted({net("diffusion", point) for point in pieces}))

    contacts = shapes["cont"] & region
    box = tap.bbox()
    hole = kdb.Polygon(list(tap.each_point_hole(0))).bbox() if tap.holes() else box
    gaps = []
    for number in range(tap.holes()):
        outline = kdb.Polygon(list(tap.each_point_hole(number))).bbox()
        for edge in tap.each_edge(number + 1):
            side = contacts.interacting(kdb.Edges([edge]).extended_in(SIDE_DEPTH) & region)
            gaps.append((_side(edge, outline), _side_gap(edge, [piece.bbox() for piece in side.each()])))
    return Loop(kind, tap.holes(), metal_loops, diffusion_nets, metal_nets, tuple(gaps),
                (box.left, box.bottom, box.right, box.top), (hole.left, hole.bottom, hole.right, hole.top))


def _side(edge: kdb.Edge, outline: kdb.Box) -> str:
    if edge.p1.y == edge.p2.y:
        names = {outline.bottom: "bottom side", outline.top: "top side"}
        return names.get(edge.p1.y, f"side at y {edge.p1.y / 1000:.3f} um")
    names = {outline.left: "left side", outline.right: "right side"}
    return names.get(edge.p1.x, f"side at x {edge.p1.x / 1000:.3f} um")


def _side_gap(edge: kdb.Edge, contacts: list[kdb.Box]):
    """Widest stretch of a ring side without a contact, over the length that the ring code fills."""
    if edge.p1.y == edge.p2.y:
        ends, spans = (edge.p1.x, edge.p2.x), [(box.left, box.right) for box in contacts]
    else:
        ends, spans = (edge.p1.y, edge.p2.y), [(box.bottom, box.top) for box in contacts]
    start, stop = min(ends) + kit.RING_CORNER_GAP, max(ends) - kit.RING_CORNER_GAP
    return widest_gap(start, stop, spans) if stop > start else None


def widest_gap(start: int, stop: int, spans: list[tuple[int, int]]) -> int:
    """Longest stretch of start to stop that none of the spans covers."""
    widest, reach = 0, start
    for low, high in sorted(spans):
        low, high = max(low, start), min(high, stop)
        if low >= high:
            continue
        widest = max(widest, low - reach)
        reach = max(reach, high)
    return max(widest, stop - reach)


# the devices of the YAML as fingers show them

def devices(cell) -> list[tuple[str, str, frozenset]]:
    """Name, gate net and the two diffusion nets of every device that `cell` draws."""
    if cell.tiers:
        return [(tier.name, tier.gate, frozenset(cell.chain[level:level + 2])) for level, tier in enumerate(cell.tiers)]
    return [(device.name, device.gate, frozenset((device.source, device.drain))) for device in cell.devices]


def identify(cell, finger: Finger):
    """The device that a finger belongs to, "" for a dummy on the dummy net, None for neither."""
    matches = [name for name, gate, ends in devices(cell) if finger.net == gate and set(finger.sides) == ends]
    if len(matches) == 1:
        return matches[0]
    if not matches and finger.net == cell.dummy_net:
        return ""
    return None


def _where(finger: Finger) -> str:
    x, y = finger.centre
    return f"({x / 1000:.3f}, {y / 1000:.3f}) um"


# centroid

def offsets(members: dict[str, list[Finger]]) -> list[tuple[str, float]]:
    """Offset of each member's gate centroid from the group's, the larger of x and y, in nm."""
    def centroid(chosen):
        area = sum(finger.area for finger in chosen)
        return (sum(finger.centre[0] * finger.area for finger in chosen) / area,
                sum(finger.centre[1] * finger.area for finger in chosen) / area)

    every = [finger for chosen in members.values() for finger in chosen]
    group_x, group_y = centroid(every)
    result = []
    for member, chosen in members.items():
        x, y = centroid(chosen)
        result.append((member, max(abs(x - group_x), abs(y - group_y))))
    return result


def centroid(cell, drawn: Drawn, netlist: str) -> Result:
    names = [identify(cell, finger) for finger in drawn.fingers]
    problems = []
    stray = [finger for finger, name in zip(drawn.fingers, names) if name is None]
    if stray:
        problems.append(f"{len(stray)} fingers match no device of the YAML, the first at {_where(stray[0])}")

    worst, which = 0.0, ""
    for group, members in cell.matched:
        chosen = {member: [finger for finger, name in zip(drawn.fingers, names) if name == member]
                  for member in members}
        found, measured = _group_offsets(group, chosen, "arrays")
        problems += found
        for member, offset in measured:
            if offset > worst or not which:
                worst, which = offset, f"{member} in {group}"
    if worst >= kit.GRID:
        problems.append(f"{which} is {worst:.1f} nm off its group's centroid")
    problems += shared_nets(cell, netlist)
    groups = len(cell.matched)
    return _result(cell.name, "centroid", problems,
                   f"worst offset {worst:.1f} nm ({which}) over {groups} matched group{'s' * (groups > 1)},"
                   f" limit under {kit.GRID} nm")


def _group_offsets(label: str, chosen: dict[str, list[Finger]], apart: str) -> tuple[list[str], list[tuple[str, float]]]:
    """What is wrong with one matched group's fingers, and each member's offset from the group's centroid."""
    absent = [member for member, fingers in chosen.items() if not fingers]
    if absent:
        return [f"group {label}: no fingers of {', '.join(absent)}"], []
    problems = []
    arrays = {finger.array for fingers in chosen.values() for finger in fingers}
    if -1 in arrays:
        problems.append(f"group {label} has fingers outside every guard ring")
    elif len(arrays) > 1:
        problems.append(f"group {label} spans {len(arrays)} {apart}")
    return problems, offsets(chosen)


DEVICE_LINE = re.compile(r"X(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) w=([0-9.]+)u l=([0-9.]+)u ng=(\d+)")


def netlist_lines(text: str, cell: str) -> list[re.Match]:
    """Every device line of the subcircuit `cell`, parsed; CheckError on a line that is not one."""
    lines = text.splitlines()
    try:
        start = next(number for number, line in enumerate(lines) if line.split()[:2] == [".subckt", cell])
        end = next(number for number, line in enumerate(lines) if number > start and line.startswith(".ends"))
    except StopIteration:
        raise CheckError(f"the netlist holds no whole subcircuit {cell}") from None
    found = []
    for line in lines[start + 1:end]:
        if line.startswith("*"):
            continue
        match = DEVICE_LINE.fullmatch(line)
        if not match:
            raise CheckError(f"unparsed netlist line '{line}'")
        found.append(match)
    return found


def netlist_devices(text: str, cell: str) -> list[tuple[str, str, str, str, str]]:
    """Instance, model, drain, gate and source of each device in the subcircuit `cell`."""
    return [(match[1], match[6], match[2], match[3], match[4]) for match in netlist_lines(text, cell)]


def shared_nets(cell, netlist: str) -> list[str]:
    """Devices of one model on one gate and source net must all sit in one matched group."""
    problems, sharing = [], {}
    for instance, model, drain, gate, source in netlist_devices(netlist, cell.name):
        if instance.startswith("dummy_"):
            continue
        names = [name for name, device_gate, ends in devices(cell) if device_gate == gate and ends == {source, drain}]
        if len(names) != 1:
            problems.append(f"netlist device {instance} is no device of the YAML")
            continue
        sharing.setdefault((model, gate, source), set()).add(names[0])
    for (model, gate, source), names in sharing.items():
        if len(names) > 1 and not any(names <= set(members) for _, members in cell.matched):
            problems.append(f"{', '.join(sorted(names))} share gate {gate} and source {source} in no one matched group")
    return problems


# shared nets in a composite

@dataclass(frozen=True)
class Flat:
    """A transistor of a composite's flattened netlist, on the composite's nets."""
    name: str                   # path from the composite: tail, bias.tail, or sinks.leg for an array's device
    model: str
    drain: str
    gate: str
    source: str
    array: str                  # path of the array it sits in, "" for a loose device


@dataclass(frozen=True)
class Group:
    """A matched group placed in a composite, or one beside it that its ratio entries name."""
    cell: str
    group: str
    array: str                  # path of the array, "" for a group beside the composite
    members: frozenset          # names of its flattened devices
    nets: frozenset             # model, gate and source of each member

    @property
    def label(self) -> str:
        return f"{self.cell}.{self.group} " + (f"in {self.array}" if self.array else "beside the cell")


def _subckt(build: Path, cell: str) -> tuple[list[str], list[list[str]]]:
    """Ports and the device lines, split into words, of the built subcircuit `cell`."""
    path = build / "spice" / f"{cell}.spice"
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    lines = path.read_text().splitlines()
    try:
        start = next(number for number, line in enumerate(lines) if line.split()[:2] == [".subckt", cell])
        end = next(number for number, line in enumerate(lines) if number > start and line.startswith(".ends"))
    except StopIteration:
        raise CheckError(f"{path} holds no whole subcircuit {cell}") from None
    body = [line.split() for line in lines[start + 1:end] if line.strip() and not line.startswith("*")]
    for words in body:
        if not words[0].startswith("X") or len(words) < 3:
            raise CheckError(f"unparsed netlist line '{' '.join(words)}' in {path}")
    return lines[start].split()[2:], body


def flatten(composite: Composite, build) -> tuple[list[Flat], list[Group]]:
    """Every transistor and every matched group of `composite` as built, with nets mapped through
    each instance's ports; CheckError when a netlist is missing or does not fit its YAML."""
    folder, build = Path(composite.path).parent, Path(build)
    flat, groups = [], []

    def visit(cell_name: str, prefix: str, mapping: dict):
        def net(name):
            return mapping.get(name, prefix + name)

        record = load(folder / f"{cell_name}.yaml")
        ports, body = _subckt(build, cell_name)
        if ports != list(record.ports):
            raise CheckError(f"{build}/spice/{cell_name}.spice has ports {' '.join(ports)}, not those of its YAML")
        if not isinstance(record, Composite):
            array = prefix[:-1]
            for instance, model, drain, gate, source in netlist_devices(
                    (build / "spice" / f"{cell_name}.spice").read_text(), cell_name):
                if instance.startswith("dummy_"):
                    continue
                names = [name for name, device_gate, ends in devices(record)
                         if device_gate == gate and ends == {source, drain}]
                if len(names) != 1:
                    raise CheckError(f"netlist device {instance} of {cell_name} is no device of its YAML")
                flat.append(Flat(f"{array}.{names[0]}", model, net(drain), net(gate), net(source), array))
            for group, members in record.matched:
                chosen = [device for device in flat if device.array == array and device.name[len(array) + 1:] in members]
                if len({device.name for device in chosen}) != len(members):
                    raise CheckError(f"group {cell_name}.{group} in {array} lacks devices in the netlist")
                groups.append(Group(cell_name, group, array, frozenset(device.name for device in chosen),
                                    frozenset((device.model, device.gate, device.source) for device in chosen)))
            return
        for words in body:
            name = prefix + words[0][1:]
            positional = [word for word in words[1:] if "=" not in word]
            model, nets = positional[-1], positional[:-1]
            if model in kit.DEVICES:
                if len(nets) != 4:
                    raise CheckError(f"{cell_name}: {words[0]} has {len(nets)} terminals, not 4")
                flat.append(Flat(name, model, net(nets[0]), net(nets[1]), net(nets[2]), ""))
            elif model not in LOOSE:
                child_ports = load(folder / f"{model}.yaml").ports
                if len(nets) != len(child_ports):
                    raise CheckError(f"{cell_name}: {words[0]} connects {len(nets)} nets to the {len(child_ports)}"
                                     f" ports of {model}")
                visit(model, name + ".", dict(zip(child_ports, map(net, nets))))

    def beside(ratio) -> Group:
        cell = load(folder / f"{ratio.cell}.yaml")
        members = dict(cell.matched)[ratio.group]
        nets = {(cell.kind.model, device.gate, device.source) for device in cell.devices
                if device.name in members and device.gate in composite.ports and device.source in composite.ports}
        return Group(ratio.cell, ratio.group, "", frozenset(), frozenset(nets))

    try:
        visit(composite.name, "", {port: port for port in composite.ports})
        placed = {group.cell for group in groups}
        groups += [beside(ratio) for ratio in composite.ratio if ratio.cell not in placed]
    except BuildError as error:
        raise CheckError(str(error)) from None
    return flat, groups


def _shares(device: Flat, group: Group):
    """Gate and source of `group` that `device` sits on, either diffusion counting as its source, or None."""
    for model, gate, source in sorted(group.nets):
        if (device.model, device.gate) == (model, gate) and source in (device.source, device.drain):
            return gate, source
    return None


def shared_composite_nets(composite: Composite, build) -> Result:
    """Every transistor on the gate and source of a matched group sits in it or is declared a ratio
    device to it, and every ratio device sits on the nets of the group it is declared to."""
    flat, groups = flatten(composite, build)
    declared = {name: (ratio.cell, ratio.group) for ratio in composite.ratio for name in ratio.devices}
    by_name = {device.name: device for device in flat}
    problems, left_out = [], {}
    for group in groups:
        for device in flat:
            shared = _shares(device, group)
            if device.name in group.members or not shared:
                continue
            where = f"{device.name} ({device.model}, gate {shared[0]}, source {shared[1]})"
            if declared.get(device.name) == (group.cell, group.group):
                left_out.setdefault(group.label, {})[device.name] = where
                continue
            # an array device stands for all its unit lines, so it is named once
            problem = (f"{where} shares gate and source with {group.label} and is neither in it"
                       f" nor declared a ratio device to it")
            if problem not in problems:
                problems.append(problem)

    for name, (cell, group) in declared.items():
        device = by_name.get(name)
        if device is None:
            problems.append(f"ratio device {name} is not in the built netlist")
        elif not any(_shares(device, target) for target in groups if (target.cell, target.group) == (cell, group)):
            problems.append(f"ratio device {name} ({device.model}, gate {device.gate}, source {device.source})"
                            f" shares no gate and source with {cell}.{group}")

    summary = f"{len(groups)} matched group{'s' * (len(groups) != 1)}"
    if groups:
        summary += f" ({', '.join(group.label for group in groups)})"
    summary += "".join(f"; left out of {label}: {', '.join(listed.values())}" for label, listed in left_out.items())
    if not left_out:
        summary += ", no ratio devices"
    return _result(composite.name, "shared_nets", problems, summary)


# dummies

def dummies(cell, drawn: Drawn) -> Result:
    names = [identify(cell, finger) for finger in drawn.fingers]
    problems = [] if drawn.rows else ["no transistor row found"]
    least = None
    for number, row in enumerate(drawn.rows):
        for end, order, outer in (("start", row, 0), ("end", row[::-1], 1)):
            count = 0
            for index in order:
                if names[index]:
                    break
                finger = drawn.fingers[index]
                if finger.net != cell.dummy_net:
                    problems.append(f"row {number} {end}: dummy gate at {_where(finger)} on {finger.net}, not {cell.dummy_net}")
                if finger.sides[outer] != cell.dummy_net:
                    problems.append(f"row {number} {end}: diffusion beside the dummy at {_where(finger)}"
                                    f" on {finger.sides[outer]}, not {cell.dummy_net}")
                inner = finger.sides[1 - outer]
                if inner != finger.net and finger.net != cell.ring_net:
                    problems.append(f"row {number} {end}: the dummy at {_where(finger)} on {finger.net} can conduct"
                                    f" to {inner}, which it shares with the row, since {finger.net} is not the"
                                    f" ring's net {cell.ring_net}")
                count += 1
            if count < cell.dummies:
                problems.append(f"row {number} {end}: {count} dummy fingers, {cell.dummies} needed")
            least = count if least is None else min(least, count)
    return _result(cell.name, "dummies", problems,
                   f"fewest dummy fingers at a row end {least} on {cell.dummy_net}, {cell.dummies} needed,"
                   f" over {len(drawn.rows)} rows")


# guard ring

def guard_ring(cell, drawn: Drawn) -> Result:
    problems = [] if drawn.loops else ["no tap diffusion found"]
    widest, where = None, ""
    for number, loop in enumerate(drawn.loops):
        problems += ring_problems(f"tap loop {number}", loop, cell.ring, cell.ring_net)
        side, gap = _widest(loop)
        if gap is not None and (widest is None or gap > widest):
            widest, where = gap, f"{side} of tap loop {number}"
    outside = [finger for finger in drawn.fingers if finger.array < 0]
    if outside:
        problems.append(f"{len(outside)} fingers lie outside every ring, the first at {_where(outside[0])}")
    return _result(cell.name, "guard_ring", problems,
                   f"{len(drawn.loops)} {cell.ring} ring on {cell.ring_net}, closed in tap and Metal1,"
                   f" widest contact gap {(widest or 0) / 1000:.3f} um ({where}), limit {GAP_LIMIT / 1000:.3f} um")


def ring_problems(name: str, loop: Loop, kind: str, net: str) -> list[str]:
    """What keeps one tap loop from being a closed, contacted ring of `kind` on the labelled `net`."""
    problems = []
    if loop.holes != 1:
        problems.append(f"{name} is not one closed loop ({loop.holes} holes)")
    if loop.metal_loops != 1:
        problems.append(f"{name}: its Metal1 is not one closed loop")
    short = [side for side, gap in loop.gaps if gap is None]
    if short:
        problems.append(f"{name}: {', '.join(short)} too short to hold a contact")
    side, gap = _widest(loop)
    if gap is not None and gap > GAP_LIMIT:
        problems.append(f"{name}: {side} has {gap / 1000:.3f} um without a contact, over {GAP_LIMIT / 1000:.3f} um")
    if loop.kind != kind:
        problems.append(f"{name} is {loop.kind or 'neither ptap nor ntap'}, not {kind}")
    if loop.metal_nets != (net,):
        problems.append(f"{name}: Metal1 on {', '.join(map(_net_text, loop.metal_nets)) or 'no net'}, not {net}")
    if loop.diffusion_nets != (net,):
        problems.append(f"{name}: tap on {', '.join(map(_net_text, loop.diffusion_nets)) or 'no net'}, not {net}")
    return problems


def _widest(loop: Loop) -> tuple[str, int | None]:
    measured = [(side, gap) for side, gap in loop.gaps if gap is not None]
    return max(measured, key=lambda item: item[1]) if measured else ("", None)


def _net_text(name: str) -> str:
    return name if _labelled(name) else "an unlabelled net"


def _labelled(name: str) -> bool:
    # klayout names a net that no label reaches with a $ and its cluster number
    return bool(name) and not name.startswith("$")


# composites

@dataclass(frozen=True)
class Expected:
    """A finger where the plan of a composite puts it, on the composite's nets."""
    part: str                   # placed instance, or the device of a tile
    device: str                 # "" for a dummy
    box: tuple[int, int, int, int]
    gate: str
    sides: tuple[str, str]
    group: int                  # well group of the plan, and so the ring, that holds it


@dataclass
class Placement:
    """A primitive placed whole in a composite."""
    name: str
    cell: Cell
    nets: dict[str, str]        # its nets on the composite's
    rows: list[list[int]]       # indices into Plan.fingers, each row in order as its own GDS draws it


@dataclass
class Plan:
    fingers: list[Expected]
    placed: list[Placement]
    rings: list[tuple[str, str, tuple[int, int, int, int]]]     # kind, net and outer box of each group's ring
    ports: tuple[str, ...]
    beside: tuple[str, ...] = ()        # matched groups that only the ratio entries name


def composite_plan(cell: Composite, build) -> Plan:
    """Every finger and ring that `cell` should hold where its GDS should hold it. A placed primitive's
    fingers are those of its own GDS moved by its offset in the plan; the composite neither mirrors
    nor rotates a part."""
    folder, build = Path(cell.path).parent, Path(build)
    try:
        cells = {name: load(folder / f"{name}.yaml") for name in cell.cells}
        drawn = composite.draw(cell, cells)
    except BuildError as error:
        raise CheckError(str(error)) from None
    except ValueError as error:
        raise CheckError(f"the plan of {cell.name} cannot be drawn: {error}") from None

    instances = {placed.name: placed for placed in cell.instances}
    alone: dict[str, Drawn] = {}
    result = Plan([], [], [], cell.ports)
    for number, group in enumerate(drawn.groups):
        result.rings.append((group.kind, group.net, group.ring.outer))
        for column in group.columns:
            for part, y in column.parts:
                if part.device is not None:
                    result.fingers += _tile_fingers(part, column.x, y, number)
                    continue
                placed = instances[part.name]
                child = cells[placed.cell]
                if child.name not in alone:
                    alone[child.name] = _alone(child, build)
                try:
                    x0, y0, _, _ = array.content(child).layout.bbox()
                except ValueError as error:
                    raise CheckError(f"{child.name} cannot be drawn: {error}") from None
                result.placed.append(_placement(placed, child, alone[child.name], (column.x - x0, y - y0),
                                                number, result.fingers))

    placed_cells = {placement.cell.name for placement in result.placed}
    result.beside = tuple(f"{ratio.cell}.{ratio.group}" for ratio in cell.ratio if ratio.cell not in placed_cells)
    return result


def _alone(child: Cell, build: Path) -> Drawn:
    drawn = read(build / "gds" / f"{child.name}.gds", child.name)
    stray = [finger for finger in drawn.fingers if identify(child, finger) is None]
    if stray:
        raise CheckError(f"{build}/gds/{child.name}.gds has {len(stray)} fingers that match no device of its YAML,"
                         f" the first at {_where(stray[0])}")
    return drawn


def _placement(placed, child: Cell, alone: Drawn, offset: tuple[int, int], group: int,
               fingers: list[Expected]) -> Placement:
    mapping = dict(zip(child.ports, placed.nets))

    def net(name):
        return mapping.get(name, f"{placed.name}_{name}")

    dx, dy = offset
    first = len(fingers)
    for finger in alone.fingers:
        x0, y0, x1, y1 = finger.box
        fingers.append(Expected(placed.name, identify(child, finger), (x0 + dx, y0 + dy, x1 + dx, y1 + dy),
                                net(finger.net), (net(finger.sides[0]), net(finger.sides[1])), group))
    rows = [[first + index for index in row] for row in alone.rows]
    return Placement(placed.name, child, {name: net(name) for name in child.nets}, rows)


def _tile_fingers(part, x: int, y: int, group: int) -> list[Expected]:
    """Fingers of a MOS tile from the left, a device's source first as tile.mos draws them, and a
    stage's in the order of its plan."""
    device = part.device
    if device.model not in kit.DEVICES:
        return []
    channel = kit.DEVICES[device.model].transistor
    gates = sorted((rect for rect in part.layout.rects if rect.layer == channel), key=lambda rect: rect.x0)
    if isinstance(device, Stage):
        diffusions, owners = stage_plan(device.devices)
        return [Expected(part.name, owner, (x + rect.x0, y + rect.y0, x + rect.x1, y + rect.y1), gate,
                         (diffusions[number], diffusions[number + 1]), group)
                for number, (rect, (owner, gate)) in enumerate(zip(gates, owners))]
    drain, gate, source, _ = device.terminals
    return [Expected(part.name, part.name, (x + rect.x0, y + rect.y0, x + rect.x1, y + rect.y1), gate,
                     (source, drain) if number % 2 == 0 else (drain, source), group)
            for number, rect in enumerate(gates)]


@dataclass
class Matched:
    expected: list[int | None]  # index into Plan.fingers of each drawn finger, None for a stray one
    missing: list[int]          # expected fingers with no drawn finger at their box
    names: dict[str, str]       # composite net of each extracted net, or what keeps it from having one

    def net(self, extracted: str) -> str:
        return self.names.get(extracted, extracted if _labelled(extracted) else "an unlabelled net")


def match(plan: Plan, drawn: Drawn) -> Matched:
    """Pair every drawn finger with the expected finger at exactly its box, and name the unlabelled nets."""
    at = {finger.box: index for index, finger in enumerate(drawn.fingers)}
    expected: list[int | None] = [None] * len(drawn.fingers)
    missing = []
    for index, finger in enumerate(plan.fingers):
        found = at.get(finger.box)
        if found is None or expected[found] is not None:
            missing.append(index)
        else:
            expected[found] = index
    return Matched(expected, missing, _names(plan, drawn, expected))


def _names(plan: Plan, drawn: Drawn, expected: list[int | None]) -> dict[str, str]:
    """An unlabelled net takes the one composite net that the device fingers on it ask for. Dummies
    name nothing, so that a dummy cannot vouch for its own net, and a port is named by its label
    only, so that a piece of a port that no label reaches stays unnamed."""
    claims: dict[str, set[str]] = {}
    for finger, index in zip(drawn.fingers, expected):
        if index is None or not plan.fingers[index].device:
            continue
        wanted = plan.fingers[index]
        for extracted, net in zip((finger.net, *finger.sides), (wanted.gate, *wanted.sides)):
            claims.setdefault(extracted, set()).add(net)

    pieces: dict[str, int] = {}
    for extracted, nets in claims.items():
        if not _labelled(extracted):
            for net in nets:
                pieces[net] = pieces.get(net, 0) + 1

    names = {}
    for extracted, nets in claims.items():
        if _labelled(extracted):
            continue
        net = sorted(nets)[0]
        if len(nets) > 1:
            names[extracted] = f"one net joining {', '.join(sorted(nets))}"
        elif net in plan.ports:
            names[extracted] = f"a piece of {net} that no {net} label reaches"
        elif pieces[net] > 1:
            names[extracted] = f"one of {pieces[net]} pieces of {net}"
        else:
            names[extracted] = net
    return names


def _box_where(box: tuple[int, int, int, int]) -> str:
    return f"({(box[0] + box[2]) / 2000:.3f}, {(box[1] + box[3]) / 2000:.3f}) um"


def _who(finger: Expected) -> str:
    if not finger.device:
        return f"a dummy of {finger.part}"
    return finger.device if finger.device == finger.part else f"{finger.part}.{finger.device}"


def _counted(problems: list[str], items: list, what: str, describe):
    if items:
        problems.append(f"{len(items)} {what}, the first {describe(items[0])}")


def _plural(count: int, noun: str) -> str:
    return f"{count} {noun}{'s' * (count != 1)}"


def composite_centroid(name: str, plan: Plan, drawn: Drawn, matched: Matched) -> Result:
    problems = []
    stray = [finger for finger, index in zip(drawn.fingers, matched.expected) if index is None]
    _counted(problems, stray, "fingers at no box of the plan", lambda finger: f"at {_where(finger)}")
    missing = [plan.fingers[index] for index in matched.missing]
    _counted(problems, missing, "fingers of the plan not drawn at their box",
             lambda finger: f"{_who(finger)} at {_box_where(finger.box)}")

    off_net = []
    for finger, index in zip(drawn.fingers, matched.expected):
        if index is None or not plan.fingers[index].device:
            continue
        wanted = plan.fingers[index]
        for what, extracted, net in (("gate", finger.net, wanted.gate), ("left or lower diffusion", finger.sides[0],
                                     wanted.sides[0]), ("right or upper diffusion", finger.sides[1], wanted.sides[1])):
            if matched.net(extracted) != net:
                off_net.append(f"{_who(wanted)} at {_where(finger)} with its {what} on"
                               f" {matched.net(extracted)}, not {net}")
    _counted(problems, off_net, "fingers off their device's nets", str)

    lost = {(plan.fingers[index].part, plan.fingers[index].device) for index in matched.missing}
    worst, which, groups = 0.0, "", []
    for placement in plan.placed:
        for group, members in placement.cell.matched:
            label = f"{group} in {placement.name}"
            groups.append(label)

            # the fingers left would give a centroid that means nothing
            if any((placement.name, member) in lost for member in members):
                problems.append(f"group {label} is not judged, since fingers of it are not at their boxes")
                continue
            chosen = {member: [finger for finger, index in zip(drawn.fingers, matched.expected)
                               if index is not None and plan.fingers[index].part == placement.name
                               and plan.fingers[index].device == member] for member in members}
            found, measured = _group_offsets(label, chosen, "rings")
            problems += found
            for member, offset in measured:
                if offset > worst or not which:
                    worst, which = offset, f"{placement.name}.{member} in {group}"
    if worst >= kit.GRID:
        problems.append(f"{which} is {worst:.1f} nm off its group's centroid")

    if groups:
        summary = f"worst offset {worst:.1f} nm ({which}) over {_plural(len(groups), 'matched group')} placed," \
                  f" limit under {kit.GRID} nm"
    else:
        summary = "no matched group placed"
        if plan.beside:
            summary += f" ({', '.join(plan.beside)} beside the cell, judged in their own cells)"
    own = sum(finger.part in {placement.name for placement in plan.placed} for finger in plan.fingers)
    summary += (f"; all {len(plan.fingers)} fingers at exactly their boxes from the placed primitives' own GDS"
                f" ({own}) and the tile plans ({len(plan.fingers) - own}) and on their devices' nets. The exact boxes"
                f" catch one finger moved by a grid step, which moves its device's centroid by far less than"
                f" {kit.GRID} nm")
    return _result(name, "centroid", problems, summary)


def composite_dummies(name: str, plan: Plan, drawn: Drawn, matched: Matched) -> Result:
    problems = []
    at = {index: found for found, index in enumerate(matched.expected) if index is not None}
    placed_names = {placement.name for placement in plan.placed}

    tile_rows = 0
    for row in drawn.rows:
        parts = list(dict.fromkeys(plan.fingers[matched.expected[index]].part for index in row
                                   if matched.expected[index] is not None))
        if len(parts) > 1:
            problems.append(f"the row at {_where(drawn.fingers[row[0]])} joins fingers of {' and '.join(parts)}")
        elif parts and parts[0] not in placed_names:
            tile_rows += 1

    least, where, placed_rows, asked = None, "", 0, []
    for placement in plan.placed:
        cell = placement.cell
        dummy, ring = placement.nets[cell.dummy_net], placement.nets[cell.ring_net]
        asked.append(f"{cell.dummies} on {dummy} in {placement.name}")
        for number, own in enumerate(placement.rows):
            label = f"row {number} of {placement.name}"
            placed_rows += 1
            found = [at[index] for index in own if index in at]
            if not found:
                problems.append(f"{label}: none of its fingers is drawn")
                continue
            pieces = list(dict.fromkeys(drawn.fingers[index].row for index in found))
            if len(pieces) > 1:
                problems.append(f"{label} is split over {len(pieces)} pieces of diffusion")
            row = drawn.rows[pieces[0]]
            for end, order, outer in (("start", row, 0), ("end", row[::-1], 1)):
                count = 0
                for index in order:
                    wanted = matched.expected[index]
                    if wanted is None or plan.fingers[wanted].part != placement.name or plan.fingers[wanted].device:
                        break
                    finger = drawn.fingers[index]
                    gate = matched.net(finger.net)
                    beside, inner = matched.net(finger.sides[outer]), matched.net(finger.sides[1 - outer])
                    if gate != dummy:
                        problems.append(f"{label} {end}: dummy gate at {_where(finger)} on {gate}, not {dummy}")
                    if beside != dummy:
                        problems.append(f"{label} {end}: diffusion beside the dummy at {_where(finger)} on {beside},"
                                        f" not {dummy}")
                    if inner != gate and gate != ring:
                        problems.append(f"{label} {end}: the dummy at {_where(finger)} on {gate} can conduct to"
                                        f" {inner}, which it shares with the row, since {gate} is not the ring's"
                                        f" net {ring}")
                    count += 1
                if count < cell.dummies:
                    problems.append(f"{label} {end}: {count} dummy fingers, {cell.dummies} needed")
                if least is None or count < least:
                    least, where = count, f"{end} of {label}"

    tiles = f"{_plural(tile_rows, 'tile row')} left without dummies by design"
    if not plan.placed:
        return _result(name, "dummies", problems, f"no placed primitive, so no row with dummies; {tiles}")
    return _result(name, "dummies", problems,
                   f"fewest dummy fingers at a row end {least} ({where}), as asked ({', '.join(asked)}),"
                   f" over {_plural(placed_rows, 'placed row')}; {tiles}")


def composite_rings(name: str, plan: Plan, drawn: Drawn, matched: Matched) -> Result:
    problems = []
    ring_of: dict[int, int] = {}
    for number, loop in enumerate(drawn.loops):
        ring = next((index for index, (_, _, box) in enumerate(plan.rings) if box == loop.box), None)
        if ring is None:
            problems.append(f"tap diffusion at {_box_where(loop.box)} is no ring of the plan")
        else:
            ring_of[number] = ring

    widest, where = None, ""
    for index, (kind, net, box) in enumerate(plan.rings):
        label = f"the {kind} ring on {net} at ({box[0] / 1000:.3f}, {box[1] / 1000:.3f}) um"
        if net not in plan.ports:
            problems.append(f"{label}: {net} is no port, so no label names its net")
        loops = [number for number, ring in ring_of.items() if ring == index]
        if not loops:
            problems.append(f"{label} is not drawn")
            continue
        loop = drawn.loops[loops[0]]
        problems += ring_problems(label, loop, kind, net)
        side, gap = _widest(loop)
        if gap is not None and (widest is None or gap > widest):
            widest, where = gap, f"{side} of {label}"

    outside, astray = [], []
    for finger, index in zip(drawn.fingers, matched.expected):
        if finger.array < 0:
            outside.append(finger)
        elif index is not None and ring_of.get(finger.array) != plan.fingers[index].group:
            astray.append(plan.fingers[index])
    _counted(problems, outside, "fingers lie outside every ring", lambda finger: f"at {_where(finger)}")
    _counted(problems, astray, "fingers lie in a ring other than their own group's",
             lambda finger: f"{_who(finger)} at {_box_where(finger.box)}")

    kinds: dict[str, int] = {}
    for kind, net, _ in plan.rings:
        kinds[f"{kind} on {net}"] = kinds.get(f"{kind} on {net}", 0) + 1
    rings = ", ".join(f"{count} {kind}" for kind, count in kinds.items())
    return _result(name, "guard_ring", problems,
                   f"{_plural(len(plan.rings), 'ring')} ({rings}), each closed in tap and Metal1 and on its port's label"
                   f" through its strap, every finger inside its own group's ring, widest contact gap"
                   f" {(widest or 0) / 1000:.3f} um ({where}), limit {GAP_LIMIT / 1000:.3f} um")


def composite_layout(cell: Composite, build) -> list[Result]:
    """Centroid, dummies and guard ring of a composite, judged on its own GDS."""
    try:
        drawn = read(Path(build) / "gds" / f"{cell.name}.gds", cell.name)
        expected = composite_plan(cell, build)
        unlabelled = [port for port in cell.ports if port not in drawn.labels]
        if unlabelled:
            raise CheckError(f"{build}/gds/{cell.name}.gds has no label for {', '.join(unlabelled)}")
    except CheckError as error:
        return [Result(cell.name, invariant, "FAIL", str(error)) for invariant in INVARIANTS[:3]]
    matched = match(expected, drawn)
    judges = (composite_centroid, composite_dummies, composite_rings)
    return [judge(cell.name, expected, drawn, matched) for judge in judges]


# repeatability

def views(cell: str, layout: bool) -> list[str]:
    names = [f"spice/{cell}.spice", f"cdl/{cell}.cdl"]
    return names + [f"magic/{cell}.tcl"] if layout else names


def differences(first: dict, second: dict, where: str) -> list[str]:
    problems = []
    for name in first:
        if first[name] is None or second.get(name) is None:
            problems.append(f"{name} is missing in {where}")
        elif first[name] != second[name]:
            problems.append(f"{name} differs in {where}")
    return problems


def repeatable(path, build="build", layout=True) -> Result:
    """Two fresh builds under different hash seeds, and the one in `build`, give the same bytes."""
    cell = Path(path).stem
    names = views(cell, layout)
    builds = []
    with tempfile.TemporaryDirectory() as scratch:
        out = Path(scratch) / "build"
        for seed in ("1", "2"):
            # start empty, so that a view the second build fails to write is not the first build's
            shutil.rmtree(out, ignore_errors=True)
            result = subprocess.run([sys.executable, "-m", "twinpump", "--out", str(out), str(path)],
                                    capture_output=True, text=True, env={**os.environ, "PYTHONHASHSEED": seed})
            if result.returncode:
                last = (result.stderr.strip().splitlines() or ["no message"])[-1]
                return Result(cell, "repeatable", "FAIL", f"the build failed: {last}")
            builds.append(_read(out, names))
    netlists = {name: builds[0][name] for name in names[:2]}
    problems = differences(builds[0], builds[1], "two fresh builds")
    problems += differences(netlists, _read(Path(build), names[:2]), f"{build}/ against a fresh build")
    return _result(cell, "repeatable", problems,
                   f"{', '.join(Path(name).suffix[1:] for name in names)} identical in two fresh builds,"
                   f" netlists identical in {build}/")


def _read(folder: Path, names: list[str]) -> dict:
    return {name: (folder / name).read_bytes() if (folder / name).is_file() else None for name in names}


def _result(cell: str, invariant: str, problems: list[str], summary: str) -> Result:
    return Result(cell, invariant, "FAIL", "; ".join(problems)) if problems else Result(cell, invariant, "PASS", summary)


# every invariant of one cell

def check(path, build="build") -> list[Result]:
    path = Path(path)
    try:
        cell = load(path)
    except BuildError as error:
        return [Result(path.stem, invariant, "FAIL", str(error)) for invariant in INVARIANTS]
    if isinstance(cell, Composite):
        results = composite_layout(cell, build)
        try:
            shared = shared_composite_nets(cell, build)
        except CheckError as error:
            shared = Result(cell.name, "shared_nets", "FAIL", str(error))
        return results + [wide_space(cell.name, build), shared, repeatable(path, build)]

    try:
        drawn = read(Path(build) / "gds" / f"{cell.name}.gds", cell.name)
        netlist = Path(build) / "spice" / f"{cell.name}.spice"
        if not netlist.is_file():
            raise CheckError(f"{netlist} is missing")
        results = [_guarded(centroid, cell, drawn, netlist.read_text()), dummies(cell, drawn), guard_ring(cell, drawn)]
    except CheckError as error:
        results = [Result(cell.name, invariant, "FAIL", str(error)) for invariant in INVARIANTS[:3]]
    return results + [wide_space(cell.name, build), repeatable(path, build)]


def wide_space(name: str, build) -> Result:
    """M1.e and Mn.e on the built GDS, which stand in for the kit deck's check (twinpump.widespace)."""
    try:
        found = widespace.check(Path(build) / "gds" / f"{name}.gds", name)
    except widespace.SpaceError as error:
        return Result(name, "wide_space", "FAIL", str(error))
    problems = []
    for layer, count, first in found:
        if count:
            a, b = first.first.bbox().center(), first.second.bbox().center()
            problems.append(f"{layer}: {count} spaces under its limit beside a wide line, the first between"
                            f" ({a.x / 1000:.3f}, {a.y / 1000:.3f}) and ({b.x / 1000:.3f}, {b.y / 1000:.3f}) um")
    limits = ", ".join(f"{layer} {space / 1000:.2f} um beside lines over {wide / 1000:.2f} um"
                       for layer, _, wide, space in widespace.RULES[:2])
    return _result(name, "wide_space", problems,
                   f"no space under the limit over more than {widespace.RUN / 1000:.1f} um of run on Metal1 to Metal5"
                   f" ({limits}, and as Metal2 on Metal3 to Metal5)")


def _guarded(check_one, cell, *arguments) -> Result:
    try:
        return check_one(cell, *arguments)
    except CheckError as error:
        return Result(cell.name, check_one.__name__, "FAIL", str(error))


def main(arguments: list[str]) -> int:
    build = "build"
    if arguments[:1] == ["--build"]:
        build, arguments = arguments[1], arguments[2:]
    if not arguments:
        print("usage: python3 -m twinpump.invariants [--build DIR] CELL.yaml ...", file=sys.stderr)
        return 2
    failed = 0
    for path in arguments:
        for result in check(path, build):
            print(result.line())
            failed += result.verdict == "FAIL"
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
