"""Loose kit devices drawn as tiles, which a composite stacks into columns inside a guard ring.

A MOS tile holds every finger of its device side by side, its gate contacted in a strip below the
diffusion, and one Metal2 bar for each terminal net across the whole tile. The gate bar lies in the
strip and the source and drain bars above it, over the fingers where they are wide enough and
beyond them where not. Metal3 straps of the composite land on the bars anywhere along x.
"""

from dataclasses import dataclass, field

from . import kit
from .geometry import Layout
from .records import Loose, Stage, stage_plan
from .rows import Finger, strip

BAR_SPACE = kit.WIDE_M2_SPACE
TILE_SPACE = kit.WIDE_M2_SPACE


class TileError(ValueError):
    pass


@dataclass(frozen=True)
class Bar:
    net: str
    y0: int
    y1: int


@dataclass
class Tile:
    name: str
    layout: Layout
    width: int
    height: int
    bars: list[Bar]
    polarity: str
    extblock: list[tuple[int, int, int, int]] = field(default_factory=list)

    def bar(self, net: str) -> Bar:
        return next(bar for bar in self.bars if bar.net == net)


def _checked(device: Loose, width: int) -> tuple[kit.DeviceKind, int]:
    """The device's kind and finger width; TileError for anything that cannot be drawn."""
    if device.model not in kit.DEVICES:
        raise TileError(f"{device.name}: {device.model} is no MOS model of the kit"
                        f" (known: {', '.join(kit.DEVICES)})")
    kind = kit.DEVICES[device.model]
    if len(device.terminals) != 4:
        raise TileError(f"{device.name}: a MOS has four terminals (d, g, s, b), not {len(device.terminals)}")
    if isinstance(device.ng, bool) or not isinstance(device.ng, int) or device.ng < 1:
        raise TileError(f"{device.name}: ng must be a whole number of 1 or more, not {device.ng!r}")
    for value, what in ((device.w, "w"), (device.l, "l"), (width, "width")):
        if not isinstance(value, int) or value % kit.GRID:
            raise TileError(f"{device.name}: {what} {value!r} nm is off the {kit.GRID} nm grid")
    if width < 0:
        raise TileError(f"{device.name}: a tile cannot be {width} nm wide")
    finger, rest = divmod(device.w, device.ng)
    if rest or finger % kit.GRID:
        raise TileError(f"{device.name}: w {device.w} nm over {device.ng} fingers is off the {kit.GRID} nm grid")
    if finger < kind.min_w:
        raise TileError(f"{device.name}: fingers {finger} nm wide are under the {kind.min_w} nm minimum"
                        f" of {device.model}")
    if device.l < kind.min_l:
        raise TileError(f"{device.name}: l {device.l} nm is under the {kind.min_l} nm minimum of {device.model}")
    return kind, finger


def _clear_of_poly(local: Layout) -> tuple[int, int]:
    """x up to which diffusion may run at the left end and from which at the right end, kept off the
    poly (Gat.d) and the poly contacts (Cnt.e)."""
    poly = [rect for rect in local.rects if rect.layer == "poly"]
    cuts = [rect for rect in local.rects if rect.layer == "pc"]
    left = min(min(rect.x0 for rect in poly) - kit.POLY_TO_DIFF, min(rect.x0 for rect in cuts) - kit.POLY_CONT_TO_DIFF)
    right = max(max(rect.x1 for rect in poly) + kit.POLY_TO_DIFF, max(rect.x1 for rect in cuts) + kit.POLY_CONT_TO_DIFF)
    return left, right


def mos(device: Loose, width: int = 0) -> Tile:
    """`device` drawn with all its fingers, no dummies; bars stretched to max(own width, width)."""
    kind, finger = _checked(device, width)
    drain, gate, source, _ = device.terminals
    ng, length = device.ng, device.l

    # A finger narrower than a contact widens under its contacts (a dog-bone). The wide part keeps
    # POLY_TO_DIFF from the gate and the contact keeps CONT_IN_DIFF from the step, so it sits
    # further from the gate than CONT_TO_GATE.
    narrow = finger < kit.CONTACTED_DIFF
    to_gate = kit.POLY_TO_DIFF + kit.CONT_IN_DIFF if narrow else kit.CONT_TO_GATE
    outer = kit.CONT_IN_DIFF + kit.CONT + to_gate

    # horizontal plan, source first
    diffusions = [source if number % 2 == 0 else drain for number in range(ng + 1)]
    centres = [kit.CONT_IN_DIFF + kit.CONT // 2]
    gates = []
    x = outer
    for _ in range(ng):
        gates.append((x, x + length))
        x += length
        centres.append(x + to_gate + kit.CONT // 2)
        x += to_gate + kit.CONT + to_gate
    own = x - to_gate + kit.CONT_IN_DIFF
    total = max(own, width)
    dx = (total - own) // 2 // kit.GRID * kit.GRID

    # vertical plan from the diffusion's lower edge: the gate bar around the strip's vias, then the others
    contact_top = max(finger, kit.CONTACTED_DIFF) - kit.CONT_IN_DIFF
    others = [net for net in dict.fromkeys((source, drain)) if net != gate]
    via_low = -(kit.STRIP_MIDDLE + kit.VIA // 2)
    via_high = -(kit.STRIP_MIDDLE - kit.VIA // 2)

    def extent(gate_top: int) -> tuple[int, int]:
        bottom = min(-kit.STRIP_PAD_FAR, gate_top - kit.BUS)
        top = max(finger + kit.GATE_ENDCAP, gate_top + len(others) * (BAR_SPACE + kit.BUS))
        return bottom, top

    candidates = range(via_low - kit.GRID + kit.BUS, via_high, -kit.GRID)
    gate_top = min(candidates, key=lambda top: extent(top)[1] - extent(top)[0])
    bottom, top = extent(gate_top)
    bars = {gate: (gate_top - kit.BUS, gate_top)}
    y = gate_top
    for net in others:
        y += BAR_SPACE
        bars[net] = (y, y + kit.BUS)
        y += kit.BUS

    local = Layout()

    # diffusion, wider under the contacts of a dog-bone
    local.add(kind.diffusion, 0, 0, own, finger)
    if narrow:
        edges = [0] + [edge for x0, x1 in gates for edge in (x0 - kit.POLY_TO_DIFF, x1 + kit.POLY_TO_DIFF)] + [own]
        for x0, x1 in zip(edges[::2], edges[1::2]):
            local.add(kind.diffusion, x0, 0, x1, kit.CONTACTED_DIFF)

    # gates, end caps on top and the contact strip below
    fingers = []
    for x0, x1 in gates:
        local.add(kind.transistor, x0, 0, x1, finger)
        local.add("poly", x0, finger, x1, finger + kit.GATE_ENDCAP)
        contact = x0 + (length - kit.CONT) // 2 // kit.GRID * kit.GRID + kit.CONT // 2
        fingers.append(Finger(device.name, gate, x0, x1, contact))
    strip(local, fingers, 0, True)

    # Magic's GDS output leaves holes under 0.25 um2 in pSD (pSD.l) where the pSD of two stacked
    # tiles merges over part of their width only. So a PMOS tile's outer diffusions run its full
    # height, and where the bars stand above the end caps every source and drain runs up to the top,
    # widened above the end cap of a long gate, so that the pSD along every edge merges with a
    # neighbour's TILE_SPACE away.
    if kind.polarity == "p":
        raised = top > finger + kit.GATE_ENDCAP
        shoulder = finger + kit.GATE_ENDCAP + kit.POLY_TO_DIFF
        long_gate = length + 2 * (kit.POLY_TO_DIFF - kit.PSD_OVER_PDIFF) > kit.PSD_MERGE // 2
        if raised and long_gate:
            top = max(top, shoulder + kit.DIFF_WIDTH)

        left, right = _clear_of_poly(local)
        local.add(kind.diffusion, 0, bottom, left, top)
        local.add(kind.diffusion, right, bottom, own, top)
        if raised:
            for (_, x0), (x1, _) in zip(gates, gates[1:]):
                local.add(kind.diffusion, x0 + kit.POLY_TO_DIFF, 0, x1 - kit.POLY_TO_DIFF, top)
        if raised and long_gate:
            half_space = kit.DIFF_SPACE // 2
            middles = [(x0 + x1) // 2 // kit.GRID * kit.GRID for x0, x1 in gates]
            edges = [0] + [edge for middle in middles for edge in (middle - half_space, middle + half_space)] + [own]
            for x0, x1 in zip(edges[::2], edges[1::2]):
                local.add(kind.diffusion, x0, shoulder, x1, top)

    # source and drain strips; a strip on the gate net runs down into the gate's Metal1 instead
    half = kit.M1_STRIP // 2
    reach = [finger.contact - kit.STRIP_PAD_WIDTH // 2 for finger in fingers]
    reach += [finger.contact + kit.STRIP_PAD_WIDTH // 2 for finger in fingers]
    for net, centre in zip(diffusions, centres):
        local.add(kind.diffusion_contact, centre - kit.CONT // 2, kit.CONT_IN_DIFF,
                  centre + kit.CONT // 2, contact_top)
        strip_top = contact_top + kit.M1_CONT_END
        if net == gate:
            local.add("m1", centre - half, -kit.STRIP_M1_FAR, centre + half, strip_top)
            reach += [centre - half, centre + half]
            continue
        bar_y0, bar_y1 = bars[net]
        middle = (bar_y0 + bar_y1) // 2
        strip_top = max(strip_top, middle + kit.VIA // 2 + kit.VIA_END)
        local.add("m1", centre - half, kit.CONT_IN_DIFF - kit.M1_CONT_END, centre + half, strip_top)
        local.add("via1", centre - kit.VIA // 2, middle - kit.VIA // 2, centre + kit.VIA // 2, middle + kit.VIA // 2)

    # gate pads joined in Metal1
    local.add("m1", min(reach), -kit.STRIP_M1_FAR, max(reach), -kit.STRIP_M1_NEAR)

    layout = Layout()
    layout.extend(local, dx, -bottom)
    placed = []
    for net, (y0, y1) in sorted(bars.items(), key=lambda item: item[1]):
        layout.add("m2", 0, y0 - bottom, total, y1 - bottom)
        placed.append(Bar(net, y0 - bottom, y1 - bottom))
    return Tile(name=device.name, layout=layout, width=total, height=top - bottom, bars=placed,
                polarity=kind.polarity)


def stage(part: Stage, width: int = 0) -> Tile:
    """The devices of `part` in one row, each gate net contacted in a strip at one end of the
    fingers, one Metal2 bus for each diffusion net over the fingers; bars stretched to max(own width, width)."""
    kind, finger = _checked(part.devices[0], width)
    for device in part.devices[1:]:
        _checked(device, width)
    try:
        diffusions, gates = stage_plan(part.devices)
    except ValueError as error:
        raise TileError(f"{part.name}: {error}") from None
    strips = list(dict.fromkeys(gate for _, gate in gates))
    stacked = list(dict.fromkeys(diffusions))
    length = part.devices[0].l

    # vertical plan: first gate strip, diffusion under the buses, second gate strip
    diffusion_y0 = kit.STRIP_DEPTH
    diffusion_y1 = diffusion_y0 + finger
    low = diffusion_y0 + kit.STACK_MARGIN
    high = diffusion_y1 - (kit.STACK_MARGIN if len(strips) > 1 else 0)
    needed = len(stacked) * kit.BUS + (len(stacked) - 1) * BAR_SPACE
    if needed > high - low:
        raise TileError(f"{part.name}: fingers {finger / 1000:.3f} um wide cannot carry the Metal2 bars of"
                        f" {', '.join(stacked)}; they need to be at least {(needed + finger - (high - low)) / 1000:.3f} um")
    bars = {}
    y = low + (high - low - needed) // 2 // kit.GRID * kit.GRID
    for net in stacked:
        bars[net] = (y, y + kit.BUS)
        y += kit.BUS + BAR_SPACE
    for number, net in enumerate(strips):
        middle = diffusion_y1 + kit.STRIP_MIDDLE if number else diffusion_y0 - kit.STRIP_MIDDLE
        bars[net] = (middle - kit.BUS // 2, middle + kit.BUS // 2)
    top = diffusion_y1 + (kit.STRIP_DEPTH if len(strips) > 1 else kit.GATE_ENDCAP)

    # horizontal plan, an end diffusion as narrow as its contact allows
    outer = kit.CONT_IN_DIFF + kit.CONT + kit.CONT_TO_GATE
    edges = []
    x = outer
    for _ in gates:
        edges.append((x, x + length))
        x += length + kit.SD_WIDTH
    own = x - kit.SD_WIDTH + outer
    centres = [kit.CONT_IN_DIFF + kit.CONT // 2] + [x1 + kit.CONT_TO_GATE + kit.CONT // 2 for _, x1 in edges]
    total = max(own, width)
    dx = (total - own) // 2 // kit.GRID * kit.GRID

    local = Layout()
    local.add(kind.diffusion, 0, diffusion_y0, own, diffusion_y1)
    fingers = []
    for (device, net), (x0, x1) in zip(gates, edges):
        local.add(kind.transistor, x0, diffusion_y0, x1, diffusion_y1)
        contact = x0 + (length - kit.CONT) // 2 // kit.GRID * kit.GRID + kit.CONT // 2
        fingers.append(Finger(device, net, x0, x1, contact))
    for number in range(len(strips)):
        edge = diffusion_y1 if number else diffusion_y0
        strip(local, [finger for finger in fingers if strips.index(finger.gate) == number], edge, not number)
    for finger in fingers:
        if strips.index(finger.gate):
            local.add("poly", finger.x0, diffusion_y0 - kit.GATE_ENDCAP, finger.x1, diffusion_y0)
        else:
            local.add("poly", finger.x0, diffusion_y1, finger.x1, diffusion_y1 + kit.GATE_ENDCAP)

    # Stacked PMOS tiles need their pSD merged over the full width (see mos), so the end
    # diffusions of a PMOS stage run the tile's full height.
    if kind.polarity == "p":
        left, right = _clear_of_poly(local)
        local.add(kind.diffusion, 0, 0, left, top)
        local.add(kind.diffusion, right, 0, own, top)

    # contacted diffusion under a Metal1 strip, with a Via1 where it crosses its own bar
    half = kit.M1_STRIP // 2
    for net, centre in zip(diffusions, centres):
        local.add(kind.diffusion_contact, centre - kit.CONT // 2, diffusion_y0 + kit.CONT_IN_DIFF,
                  centre + kit.CONT // 2, diffusion_y1 - kit.CONT_IN_DIFF)
        local.add("m1", centre - half, diffusion_y0 + kit.CONT_IN_DIFF - kit.M1_CONT_END, centre + half,
                  diffusion_y1 - kit.CONT_IN_DIFF + kit.M1_CONT_END)
        bar_y0, bar_y1 = bars[net]
        middle = (bar_y0 + bar_y1) // 2
        local.add("via1", centre - kit.VIA // 2, middle - kit.VIA // 2, centre + kit.VIA // 2, middle + kit.VIA // 2)

    layout = Layout()
    layout.extend(local, dx, 0)
    placed = []
    for net, (y0, y1) in sorted(bars.items(), key=lambda item: item[1]):
        layout.add("m2", 0, y0, total, y1)
        placed.append(Bar(net, y0, y1))
    return Tile(name=part.name, layout=layout, width=total, height=top, bars=placed, polarity=kind.polarity)
