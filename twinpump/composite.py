"""Composite layouts: the placed primitives and loose devices stand in columns, each well group
inside one guard ring, every net joined by Metal3 straps in its columns and one Metal4 track
across the cell. Capacitors lie over the cell on Metal5 and TopMetal1.

Columns never overlap in x, so straps of different nets never meet, and Metal4 carries nothing
but tracks, so a strap takes a Via3 only where it crosses its own net's track.

A composite with a floorplan stands in rows instead, each row a run of rings in the order its
parts are listed. A net's tracks stay inside the rows that it lands in, and a net in several rows
joins its tracks with one vertical Metal5 spine.
"""

from dataclasses import dataclass, field

from . import array, kit, passive, ring as guard_ring, tile
from .geometry import Label, Layout
from .records import Composite, Stage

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
SPINE = 300                 # Metal5 spine width
SPINE_PITCH = SPINE + kit.M5_SPACE


AUTO, FIRST, MORE = "auto", "first", "more"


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
    fixed: bool = False                                             # given as a column in the floorplan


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
    tracks: dict[str, int]                  # net: y of its Metal4 track, in the first row that it lands in
    capacitors: list[tuple[passive.Capacitor, int, int]]
    extblock: list[tuple[int, int, int, int]]
    rows: list[list[Group]] = field(default_factory=list)
    spines: dict[str, int] = field(default_factory=dict)     # net: x of its Metal5 spine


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
    if isinstance(device, Stage):
        return tile.stage(device, width), (kit.DEVICES[device.model].ring, device.bulk)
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
        for key, part, _ in _placed_parts(placed, cells[placed.cell]):
            (primitives if part.device is None else groups).setdefault(key, []).append(part)
    for device in cell.parts:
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
            group.columns.append(_whole(part))
        packed = _pack(groups.get(key, []), height)
        for column in packed:
            _widen(column)
        group.columns += packed
        result.append(group)
    return result


def _whole(part: Part) -> Column:
    """A primitive's own column, with the straps that it has when drawn alone."""
    return Column(parts=[(part, 0)], width=part.width, height=part.height, straps=dict(part.straps), strap=kit.STRAP)


def _placed_parts(placed, child) -> list[tuple[tuple[str, str], Part, str]]:
    """A placed cell as parts with the ring that each needs and how it stacks: a primitive whole, a
    composite as a tile for each of its stages and loose devices, in the order of its floorplan."""
    if not isinstance(child, Composite):
        mapping = dict(zip(child.ports, placed.nets))
        return [((child.ring, mapping.get(child.ring_net, child.ring_net)), _primitive(placed, child), AUTO)]
    by_name = {part.name: part for part in child.parts}
    if child.floorplan:
        if len(child.floorplan) > 1:
            raise LayoutError(f"{placed.name}: {child.name} is placed with a floorplan of one row only")
        order = list(_modes(child.floorplan[0]))
    else:
        order = [(part.name, AUTO) for part in child.parts]
    parts = []
    for name, mode in order:
        renamed = _renamed(by_name[name], placed, child)
        built, key = _loose(renamed)
        if mode == MORE and parts[-1][0] != key:
            raise LayoutError(f"{placed.name}: the column of {name} in {child.name} holds parts of two wells")
        parts.append((key, _tile(built, renamed), mode))
    return parts


def _modes(row):
    """Each name of a floorplan row, and whether it stacks where it fits (AUTO), opens a column of
    its own (FIRST) or stands on the part before it (MORE)."""
    for entry in row:
        if isinstance(entry, str):
            yield entry, AUTO
        else:
            yield entry[0], FIRST
            for name in entry[1:]:
                yield name, MORE


def _renamed(device, placed, child):
    """A loose device of a composite placed inside another, on the nets of the level above."""
    if isinstance(device, Stage):
        return Stage(f"{placed.name}_{device.name}", tuple(_renamed(member, placed, child) for member in device.devices))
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


def place(groups: list[Group], bottom: int = 0) -> tuple[Layout, int]:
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
            column.parts = [(part, bottom + y) for part, y in column.parts]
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
        ring_layout, group.ring = guard_ring.draw(group.kind, group.net, (left, bottom, x, bottom + height))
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


def assign(spans: dict[str, tuple[int, int]], rows: list[int], fixed: dict[str, list[int]],
           near: dict[str, int] | None = None) -> dict[str, int]:
    """y of a track for each net over its span, no two overlapping on one row; nets in `fixed`
    must take one of the rows listed for them. With `near`, a net takes the free row nearest its
    y there, and a row with no track beside it over the span before one with."""
    taken: dict[int, list[tuple[int, int]]] = {row: [] for row in rows}

    def free(row, x0, x1):
        return all(x1 + TRACK_PITCH <= a or b + TRACK_PITCH <= x0 for a, b in taken[row])

    def crowded(row, x0, x1):
        return sum(not free(beside, x0, x1) for beside in (row - TRACK_PITCH, row + TRACK_PITCH) if beside in taken)

    tracks = {}
    order = sorted(spans, key=lambda net: (net not in fixed, len(fixed.get(net, rows)), -(spans[net][1] - spans[net][0]), net))
    for net in order:
        x0, x1 = spans[net]
        choices = fixed.get(net, rows)
        if near is not None and net in near:
            choices = sorted(choices, key=lambda row: (crowded(row, x0, x1), abs(row - near[net])))
        row = next((row for row in choices if row in taken and free(row, x0, x1)), None)
        if row is None:
            raise LayoutError(f"no free Metal4 track for {net}")
        taken[row].append((x0, x1))
        tracks[net] = row
    return tracks


def floorplan(cell: Composite, cells: dict) -> list[list[Group]]:
    """The rows of `cell.floorplan`, each a list of groups: parts on one well that follow each other
    share a ring, primitives take a column each and tiles stack in order into columns."""
    placed = {instance.name: instance for instance in cell.instances}
    loose = {part.name: part for part in cell.parts}
    rows: list[list[tuple[tuple[str, str], list[tuple[Part, str]]]]] = []
    for names in cell.floorplan:
        runs: list[tuple[tuple[str, str], list[tuple[Part, str]]]] = []
        for name, mode in _modes(names):
            if name in placed:
                if mode != AUTO:
                    raise LayoutError(f"floorplan: {name} is a placed cell and stands in no column of parts")
                entries = _placed_parts(placed[name], cells[placed[name].cell])

                # a placed composite joins the ring that is open, then opens one for each other well
                keys = list(dict.fromkeys(key for key, _, _ in entries))
                if runs and runs[-1][0] in keys:
                    keys.remove(runs[-1][0])
                    keys.insert(0, runs[-1][0])
                entries = [entry for wanted in keys for entry in entries if entry[0] == wanted]
            else:
                built, key = _loose(loose[name])
                entries = [(key, _tile(built, loose[name]), mode)]
            for key, part, part_mode in entries:
                if runs and runs[-1][0] == key:
                    runs[-1][1].append((part, part_mode))
                elif part_mode == MORE:
                    raise LayoutError(f"floorplan: the column of {part.name} holds parts of two wells")
                else:
                    runs.append((key, [(part, part_mode)]))
        rows.append(runs)

    tallest = max(part.height for runs in rows for _, parts in runs for part, _ in parts)
    result = []
    for runs in rows:
        groups = []
        for key, parts in runs:
            group = Group(*key)
            for part, mode in parts:
                last = group.columns[-1] if group.columns else None
                fits = last is not None and not last.fixed and last.parts[0][0].device is not None \
                    and last.height + tile.TILE_SPACE + part.height <= tallest
                if part.device is None:
                    group.columns.append(_whole(part))
                elif mode == MORE or (mode == AUTO and fits):
                    last.parts.append((part, last.height + tile.TILE_SPACE))
                    last.height += tile.TILE_SPACE + part.height
                else:
                    group.columns.append(Column(parts=[(part, 0)], height=part.height, fixed=mode == FIRST))
            for column in group.columns:
                if column.parts[0][0].device is not None:
                    _widen(column)
            groups.append(group)
        result.append(groups)
    return result


def stack(rows: list[list[Group]]) -> Layout:
    """Rows from the top down, each placed by `place`, far enough apart for the wells that face each other."""
    inset = kit.RING_CLEARANCE + kit.RING_WIDTH
    layout = Layout()
    bottom = 0
    below = None
    for groups in reversed(rows):
        if below is not None:
            space = max(GROUP_SPACE[frozenset({lower.kind, upper.kind})] for lower in below for upper in groups)
            bottom = max(group.ring.outer[3] for group in below) + space + inset
        row_layout, _ = place(groups, bottom)
        layout.extend(row_layout)
        below = groups
    return layout


def _spine_sites(bands: list[dict[str, list[int]]], box: tuple[int, int, int, int]) -> dict[str, int]:
    """x of a Metal5 spine for every net that lands in more than one row, each as near the middle of
    its rows' common span as the spines of overlapping rows leave free."""
    found: dict[str, list[int]] = {}
    for number, spans in enumerate(bands):
        for net in spans:
            found.setdefault(net, []).append(number)
    sites: dict[str, int] = {}
    reach: dict[str, tuple[int, int]] = {}
    for net in sorted(net for net, numbers in found.items() if len(numbers) > 1):
        numbers = found[net]
        low = max(min(bands[number][net]) for number in numbers)
        high = min(max(bands[number][net]) for number in numbers)
        target = (low + high) // 2 // kit.GRID * kit.GRID
        first, last = min(numbers), max(numbers)
        near = [sites[other] for other, (a, b) in reach.items() if a <= last and first <= b]
        candidates = (target + sign * step for step in range(0, box[2] - box[0] + 1, kit.GRID) for sign in (1, -1))
        x = next((x for x in candidates if box[0] + SPINE <= x <= box[2] - SPINE
                  and all(abs(x - other) >= SPINE_PITCH for other in near)), None)
        if x is None:
            raise LayoutError(f"no free Metal5 spine for {net}")
        sites[net] = x
        reach[net] = (first, last)
    return sites


def draw(cell: Composite, cells: dict) -> Drawn:
    capacitors = [device for device in cell.devices if device.model == "cap_cmim"]
    if cell.floorplan and capacitors:
        raise LayoutError("capacitors over a floorplanned cell are not drawn yet")
    built_caps = [passive.capacitor(device) for device in capacitors]
    cap_height = max([cap.height for cap in built_caps], default=0)
    inner = max(0, cap_height - 2 * (kit.RING_CLEARANCE + kit.RING_WIDTH))
    if cell.floorplan:
        rows = floorplan(cell, cells)
        layout = stack(rows)
    else:
        rows = [plan(cell, cells, inner)]
        layout, _ = place(rows[0])
    groups = [group for row in rows for group in row]
    bands = [_spans(row) for row in rows]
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
        bands[0].setdefault(net, []).append(middle)
    box = layout.bbox()
    spines = _spine_sites(bands, box)

    # rows of Metal4 tracks in each row of parts, over the whole cell without a floorplan, and more
    # above the top row when they run short
    tracks_by_row: list[dict[str, int]] = []
    extents: list[dict[str, tuple[int, int]]] = []
    for number, (row, spans) in enumerate(zip(rows, bands)):
        if cell.floorplan:
            low = min(group.ring.outer[1] for group in row) + TRACK // 2 + kit.GRID
            high = max(group.ring.outer[3] for group in row) - TRACK // 2
        else:
            low, high = box[1] + TRACK // 2 + kit.GRID, box[3] - TRACK // 2
        track_rows = list(range(low, high, TRACK_PITCH))
        wanted = {net: xs + ([spines[net]] if net in spines else []) for net, xs in spans.items()
                  if len(set(xs)) > 1 or net in cell.ports or net in pins or net in spines}
        extent = {}
        for net, xs in wanted.items():
            x0, x1 = min(xs) - kit.STRAP // 2 - TRACK_END, max(xs) + kit.STRAP // 2 + TRACK_END
            short = -(-(TRACK_LENGTH - (x1 - x0)) // 2 // kit.GRID) * kit.GRID
            extent[net] = (x0 - short, x1 + short) if short > 0 else (x0, x1)
        fixed = {}
        for net, (x0, y0, x1, y1) in pins.items():
            fixed[net] = [y for y in track_rows if y0 + TRACK // 2 + 100 <= y <= y1 - TRACK // 2 - 100]
        for group in row:
            side = [y for y in track_rows if group.ring.outer[1] + kit.RING_WIDTH + 600 <= y
                    <= group.ring.outer[3] - kit.RING_WIDTH - 600]
            if group.net in fixed:
                side = [y for y in side if y in fixed[group.net]]
            fixed[group.net] = side
        near = None
        if cell.floorplan:
            landings: dict[str, list[int]] = {}
            for group in row:
                for column in group.columns:
                    for part, part_y in column.parts:
                        for net, ys in part.landings.items():
                            landings.setdefault(net, []).extend(part_y + y for y in ys)
            near = {net: sum(ys) // len(ys) for net, ys in landings.items()}
        while True:
            try:
                tracks_by_row.append(assign(extent, track_rows, fixed, near))
                break
            except LayoutError as error:
                if number or len(track_rows) > 400:
                    raise LayoutError(f"{error} in floorplan row {number + 1}") from None
                track_rows.append(track_rows[-1] + TRACK_PITCH)
        extents.append(extent)

    half = TRACK // 2
    for tracks, extent in zip(tracks_by_row, extents):
        for net, y in tracks.items():
            x0, x1 = extent[net]
            layout.add("m4", x0, y - half, x1, y + half)

    # straps, each from its lowest landing to its highest or to its track
    for row, tracks in zip(rows, tracks_by_row):
        for group in row:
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

    # spines join a net's tracks across rows
    for net, x in spines.items():
        ys = [tracks[net] for tracks in tracks_by_row if net in tracks]
        layout.add("m5", x - SPINE // 2, min(ys) - SPINE // 2, x + SPINE // 2, max(ys) + SPINE // 2)
        for y in ys:
            region = kit.VIA4_REGION // 2
            layout.add("via4", x - region, y - region, x + region, y + region)

    # capacitor pins drop onto their tracks
    for net, (x0, y0, x1, y1) in pins.items():
        y = tracks_by_row[0][net]
        for via in passive.via4_array((x0, y - half, x1, y + half)):
            layout.rects.append(via)
        layout.add("m4", x0, y - half, x1, y + half)

    # ports on their tracks, in the first row that they land in
    first = {}
    for tracks, extent in zip(tracks_by_row, extents):
        for net, y in tracks.items():
            first.setdefault(net, (y, extent[net]))
    for net in cell.ports:
        if net not in first:
            raise LayoutError(f"port {net} reaches no track")
        y, (x0, x1) = first[net]
        layout.labels.append(Label(net, "m4", x0, y - half, x0 + 2 * TRACK, y + half))

    tracks = {net: y for net, (y, _) in first.items()}
    return Drawn(cell, layout, groups, tracks, placed_caps, _extblock(groups), rows, spines)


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
