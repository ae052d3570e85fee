"""Composite layouts: the placed primitives and loose devices stand in columns, each well group
inside one guard ring, every net joined by Metal3 straps in its columns and one Metal4 track
across the cell. Capacitors lie over the cell on Metal5 and TopMetal1.

Columns never overlap in x, so straps of different nets never meet, and Metal4 carries nothing
but tracks, so a strap takes a Via3 only where it crosses its own net's track.
"""

from dataclasses import dataclass, field

from . import array, kit, passive, ring as guard_ring, tile
from .geometry import Label, Layout
from .records import Composite

STRAP = 260                 # Metal3 strap width in a column of tiles
STRAP_PITCH = 480
STRAP_LENGTH = 560          # M3.d, 0.144 um2
STRAP_END = 150             # past a via's centre, for the 50 nm endcap of M3.c1 and V3.c1
TRACK = 300                 # Metal4 track width, wide enough for a row of Via4 under a capacitor
TRACK_PITCH = 520
TRACK_LENGTH = 560          # M4.d
TRACK_END = 200             # Metal4 past the outer straps
VIA3 = 200
COLUMN_SPACE = 400          # between columns in a ring, more than any tile needs
GROUP_SPACE = {             # ring outer edge to ring outer edge
    frozenset({"ntap"}): 2 * kit.NWELL_OVER_TAP + 1800 + 100,     # NW.b1, two wells on different nets
    frozenset({"ntap", "ptap"}): kit.NWELL_OVER_TAP + 400,         # NW.f to the substrate tie
    frozenset({"ptap"}): 400,
}
RING_STRAP_OFFSET = kit.RING_WIDTH // 2


class LayoutError(ValueError):
    pass


@dataclass
class Part:
    """One placed primitive or loose device: its shapes, and where each net takes a strap."""
    name: str
    layout: Layout
    width: int
    height: int
    landings: dict[str, list[int]]          # net: y of each Via2 onto its Metal2
    straps: dict[str, int] = field(default_factory=dict)   # fixed strap x of a primitive, by net
    device: object = None                   # the Loose device of a tile, to rebuild it wider
    extblock: list = field(default_factory=list)


@dataclass
class Column:
    parts: list[tuple[Part, int]] = field(default_factory=list)     # part and its y
    width: int = 0
    height: int = 0
    x: int = 0
    straps: dict[str, int] = field(default_factory=dict)            # net: x, in the cell
    strap: int = STRAP                                              # their width


@dataclass
class Group:
    kind: str               # ring kind, ptap or ntap
    net: str                # ring net
    columns: list[Column] = field(default_factory=list)
    ring: guard_ring.Ring | None = None
    strap: int = 0          # x of the ring's own strap, on its left side


@dataclass
class Drawn:
    cell: Composite
    layout: Layout
    groups: list[Group]
    tracks: dict[str, int]                  # net: y of its Metal4 track
    capacitors: list[tuple[passive.Capacitor, int, int]]
    extblock: list[tuple[int, int, int, int]]


def _primitive(placed, cell) -> Part:
    inside = array.content(cell)
    mapping = dict(zip(cell.ports, placed.nets))

    def net(name):
        return mapping.get(name, f"{placed.name}_{name}")

    x0, y0, x1, y1 = inside.layout.bbox()
    layout = Layout()
    layout.extend(inside.layout, -x0, -y0)
    landings = {net(name): [y - y0 for y in inside.vias(name)] for name in inside.straps}
    straps = {net(name): x - x0 for name, x in inside.straps.items()}
    return Part(placed.name, layout, x1 - x0, y1 - y0, landings, straps)


def _tile(built: tile.Tile, device) -> Part:
    landings = {}
    for bar in built.bars:
        landings.setdefault(bar.net, []).append((bar.y0 + bar.y1) // 2)
    return Part(built.name, built.layout, built.width, built.height, landings, device=device,
                extblock=list(built.extblock))


def _loose(device, width=0) -> tuple[tile.Tile, tuple[str, str]]:
    if device.model in kit.DEVICES:
        kind = kit.DEVICES[device.model]
        built = tile.mos(device, width)
        return built, (kind.ring, device.terminals[3])
    if device.model == "rppd":
        return passive.resistor(device, width), ("ptap", device.terminals[2])
    raise LayoutError(f"device {device.name}: no tile for {device.model}")


def strap_width(nets: int) -> int:
    """Column width that holds `nets` straps at the strap pitch."""
    return (nets - 1) * STRAP_PITCH + STRAP + 2 * kit.VIA_END


def _pack(parts: list[Part], height: int) -> list[Column]:
    """Tiles into columns no taller than `height`, widest first."""
    columns: list[Column] = []
    for part in sorted(parts, key=lambda part: (-part.width, -part.height, part.name)):
        for column in columns:
            if column.height + tile.TILE_SPACE + part.height <= height:
                column.parts.append((part, column.height + tile.TILE_SPACE))
                column.height += tile.TILE_SPACE + part.height
                break
        else:
            columns.append(Column(parts=[(part, 0)], height=part.height))
    return columns


def _nets(column: Column) -> list[str]:
    return list(dict.fromkeys(net for part, _ in column.parts for net in part.landings))


def _widen(column: Column):
    """Rebuild the column's tiles at one width that holds a strap for every net in it."""
    width = max(max(part.width for part, _ in column.parts), strap_width(len(_nets(column))))
    width = -(-width // kit.GRID) * kit.GRID
    rebuilt = []
    for part, y in column.parts:
        built, _ = _loose(part.device, width)
        rebuilt.append((_tile(built, part.device), y))
    column.parts = rebuilt
    column.width = max(part.width for part, _ in rebuilt)


def plan(cell: Composite, cells: dict, height: int = 0) -> list[Group]:
    """Well groups of `cell`, each a list of columns, in the order the ring kinds alternate."""
    groups: dict[tuple[str, str], list[Part]] = {}
    primitives: dict[tuple[str, str], list[Part]] = {}
    for placed in cell.instances:
        child = cells[placed.cell]
        if isinstance(child, Composite):
            for device in child.devices:
                renamed = _renamed(device, placed, child)
                built, key = _loose(renamed)
                groups.setdefault(key, []).append(_tile(built, renamed))
            continue
        mapping = dict(zip(child.ports, placed.nets))
        key = (child.ring, mapping.get(child.ring_net, child.ring_net))
        primitives.setdefault(key, []).append(_primitive(placed, child))
    for device in cell.devices:
        if device.model == "cap_cmim":
            continue
        built, key = _loose(device)
        groups.setdefault(key, []).append(_tile(built, device))

    keys = list(dict.fromkeys(list(primitives) + list(groups)))
    tallest = max([part.height for parts in primitives.values() for part in parts]
                  + [part.height for parts in groups.values() for part in parts])
    height = max(height, tallest)
    result = []
    for key in _order(keys):
        group = Group(*key)
        for part in primitives.get(key, []):
            column = Column(parts=[(part, 0)], width=part.width, height=part.height, strap=kit.STRAP)
            column.straps = dict(part.straps)
            group.columns.append(column)
        packed = _pack(groups.get(key, []), height)
        for column in packed:
            _widen(column)
        group.columns += packed
        result.append(group)
    return result


def _renamed(device, placed, child):
    """A loose device of a composite placed inside another, on the nets of the level above."""
    mapping = dict(zip(child.ports, placed.nets))
    terminals = tuple(mapping.get(net, f"{placed.name}_{net}") for net in device.terminals)
    return type(device)(f"{placed.name}_{device.name}", device.model, terminals, device.w, device.l, device.ng)


def _order(keys):
    """Ring kinds alternate where they can, so that no two wells on different nets sit side by side."""
    wells = [key for key in keys if key[0] == "ntap"]
    substrate = [key for key in keys if key[0] != "ntap"]
    ordered = []
    while wells or substrate:
        if wells:
            ordered.append(wells.pop(0))
        if substrate:
            ordered.append(substrate.pop(0))
    return ordered


def place(groups: list[Group]) -> tuple[Layout, int]:
    """Columns left to right in each group, groups left to right, every ring as tall as the tallest group."""
    layout = Layout()
    height = max(column.height for group in groups for column in group.columns)
    inset = kit.RING_CLEARANCE + kit.RING_WIDTH
    x = inset
    previous = None
    for group in groups:
        if previous is not None:
            x += GROUP_SPACE[frozenset({previous.kind, group.kind})] + 2 * inset
        left = x
        for number, column in enumerate(group.columns):
            if number:
                x += COLUMN_SPACE
            column.x = x
            for part, y in column.parts:
                layout.extend(part.layout, x, y)
            if not column.straps:
                nets = _nets(column)
                first = x + (column.width - (len(nets) - 1) * STRAP_PITCH) // 2
                column.straps = {net: ((first + number * STRAP_PITCH) // kit.GRID) * kit.GRID
                                 for number, net in enumerate(nets)}
            else:
                column.straps = {net: x + strap for net, strap in column.straps.items()}
            x += column.width
        ring_layout, group.ring = guard_ring.draw(group.kind, group.net, (left, 0, x, height))
        layout.extend(ring_layout)
        group.strap = group.ring.outer[0] + RING_STRAP_OFFSET
        x = group.ring.outer[2] - inset
        previous = group
    return layout, height


def _spans(groups: list[Group]) -> dict[str, list[int]]:
    """x of every strap of each net, the rings' own included."""
    spans: dict[str, list[int]] = {}
    for group in groups:
        spans.setdefault(group.net, []).append(group.strap)
        for column in group.columns:
            for net, x in column.straps.items():
                spans.setdefault(net, []).append(x)
    return spans


def assign(spans: dict[str, tuple[int, int]], rows: list[int], fixed: dict[str, list[int]]) -> dict[str, int]:
    """y of a track for each net over its span, no two overlapping on one row; nets in `fixed`
    must take one of the rows listed for them."""
    taken: dict[int, list[tuple[int, int]]] = {row: [] for row in rows}

    def free(row, x0, x1):
        return all(x1 + TRACK_PITCH <= a or b + TRACK_PITCH <= x0 for a, b in taken[row])

    tracks = {}
    order = sorted(spans, key=lambda net: (net not in fixed, len(fixed.get(net, rows)), -(spans[net][1] - spans[net][0]), net))
    for net in order:
        x0, x1 = spans[net]
        choices = fixed.get(net, rows)
        row = next((row for row in choices if row in taken and free(row, x0, x1)), None)
        if row is None:
            raise LayoutError(f"no free Metal4 track for {net}")
        taken[row].append((x0, x1))
        tracks[net] = row
    return tracks


def draw(cell: Composite, cells: dict) -> Drawn:
    capacitors = [device for device in cell.devices if device.model == "cap_cmim"]
    built_caps = [passive.capacitor(device) for device in capacitors]
    cap_height = max([cap.height for cap in built_caps], default=0)
    inner = max(0, cap_height - 2 * (kit.RING_CLEARANCE + kit.RING_WIDTH))
    groups = plan(cell, cells, inner)
    layout, height = place(groups)
    spans = _spans(groups)
    box = layout.bbox()

    # capacitors in a row over the cell from its lower left corner
    placed_caps = []
    x = box[0]
    pins: dict[str, tuple[int, int, int, int]] = {}
    for device, cap in zip(capacitors, built_caps):
        placed_caps.append((cap, x, box[1]))
        layout.extend(cap.layout, x, box[1])
        plus, minus = device.terminals
        for net, (x0, y0, x1, y1) in ((plus, cap.plus), (minus, cap.minus)):
            if net in pins:
                raise LayoutError(f"{net} is on two capacitors; give it one track on both")
            pins[net] = (x + x0, box[1] + y0, x + x1, box[1] + y1)
        x += cap.width + passive.MIM_SPACE
    for net, (x0, _, x1, _) in pins.items():
        middle = (x0 + x1) // 2
        spans.setdefault(net, []).append(middle)
    box = layout.bbox()

    # rows of Metal4 tracks over the whole cell, and more above it when they run short
    low = box[1] + TRACK // 2 + kit.GRID
    rows = list(range(low, box[3] - TRACK // 2, TRACK_PITCH))
    wanted = {net: xs for net, xs in spans.items() if len(set(xs)) > 1 or net in cell.ports or net in pins}
    extent = {}
    for net, xs in wanted.items():
        x0, x1 = min(xs) - kit.STRAP // 2 - TRACK_END, max(xs) + kit.STRAP // 2 + TRACK_END
        short = -(-(TRACK_LENGTH - (x1 - x0)) // 2 // kit.GRID) * kit.GRID
        extent[net] = (x0 - short, x1 + short) if short > 0 else (x0, x1)
    fixed = {}
    for net, (x0, y0, x1, y1) in pins.items():
        fixed[net] = [row for row in rows if y0 + TRACK // 2 + 100 <= row <= y1 - TRACK // 2 - 100]
    for group in groups:
        side = [row for row in rows if group.ring.outer[1] + kit.RING_WIDTH + 600 <= row
                <= group.ring.outer[3] - kit.RING_WIDTH - 600]
        if group.net in fixed:
            side = [row for row in side if row in fixed[group.net]]
        fixed[group.net] = side
    while True:
        try:
            tracks = assign(extent, rows, fixed)
            break
        except LayoutError:
            if len(rows) > 400:
                raise
            rows.append(rows[-1] + TRACK_PITCH)

    half = TRACK // 2
    for net, y in tracks.items():
        x0, x1 = extent[net]
        layout.add("m4", x0, y - half, x1, y + half)

    # straps, each from its lowest landing to its highest or to its track
    for group in groups:
        for column in group.columns:
            for net, x in column.straps.items():
                ys = [part_y + y for part, part_y in column.parts for y in part.landings.get(net, [])]
                _strap(layout, x, ys, tracks.get(net), column.strap)
        if group.net in tracks:
            y = tracks[group.net]
            x = group.strap
            layout.add("via1", x - kit.VIA // 2, y - kit.VIA // 2, x + kit.VIA // 2, y + kit.VIA // 2)
            layout.add("m2", x - 150, y - 250, x + 150, y + 250)
            _strap(layout, x, [y], y)

    # capacitor pins drop onto their tracks
    for net, (x0, y0, x1, y1) in pins.items():
        y = tracks[net]
        for via in passive.via4_array((x0, y - half, x1, y + half)):
            layout.rects.append(via)
        layout.add("m4", x0, y - half, x1, y + half)

    # ports on their tracks, or on their only strap
    for net in cell.ports:
        if net in tracks:
            x0, x1 = extent[net]
            y = tracks[net]
            layout.labels.append(Label(net, "m4", x0, y - half, x0 + 2 * TRACK, y + half))
        else:
            raise LayoutError(f"port {net} reaches no track")

    return Drawn(cell, layout, groups, tracks, placed_caps, _extblock(groups))


def _strap(layout: Layout, x: int, landings: list[int], track: int | None, width: int = STRAP):
    half = width // 2
    ends = list(landings) + ([track] if track is not None else [])
    if not ends:
        return
    reach = max(half, STRAP_END)
    y0, y1 = min(ends) - reach, max(ends) + reach
    if track is None and len(set(landings)) < 2:
        return

    # M3.d asks 0.144 um2 of every piece
    short = -(-(STRAP_LENGTH - (y1 - y0)) // 2 // kit.GRID) * kit.GRID
    if short > 0:
        y0, y1 = y0 - short, y1 + short
    layout.add("m3", x - half, y0, x + half, y1)
    for y in landings:
        layout.add("via2", x - kit.VIA // 2, y - kit.VIA // 2, x + kit.VIA // 2, y + kit.VIA // 2)
    if track is not None:
        layout.add("via3", x - VIA3 // 2, track - VIA3 // 2, x + VIA3 // 2, track + VIA3 // 2)


def _extblock(groups: list[Group]) -> list[tuple[int, int, int, int]]:
    boxes = []
    for group in groups:
        for column in group.columns:
            for part, y in column.parts:
                for x0, y0, x1, y1 in part.extblock:
                    boxes.append((column.x + x0, y + y0, column.x + x1, y + y1))
    return boxes
