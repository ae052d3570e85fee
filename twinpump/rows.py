"""Dense transistor rows: Metal2 buses over the fingers, each gate contacted at one end.

A row, from the bottom: the gate strip of its first gate net (poly contacts and that net's Metal2
bus), the diffusion with one Metal2 bus for each diffusion net running over the fingers, and, in a
row with a second gate net, that net's gate strip on top. Every contacted diffusion carries a
Metal1 strip over its whole width, with a Via1 where it crosses its own bus.
"""

from dataclasses import dataclass, field

from . import kit
from .geometry import Layout
from .records import Cell, row_diffusions


@dataclass(frozen=True)
class Instance:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: int
    l: int
    ng: int


@dataclass(frozen=True)
class Finger:
    device: str        # "" for a dummy
    gate: str
    x0: int
    x1: int
    contact: int       # x of the poly contact's centre


@dataclass
class Row:
    layout: Layout
    width: int
    height: int
    diffusion: tuple[int, int]          # y0, y1
    buses: list[tuple[str, int, int]]    # net, y0, y1 of each Metal2 bus
    fingers: list[Finger] = field(default_factory=list)
    instances: list[Instance] = field(default_factory=list)


class RowError(ValueError):
    pass


# Buses over the fingers are 390 nm, no wide lines under M2.e (over 0.39 um), while the gate strips'
# buses are 400 nm and keep M2.e's 0.24 um from the stack (kit.STACK_MARGIN).
ROW_BUS = 390


def bus_height(net: str, rail: str) -> int:
    return kit.RAIL_BUS if net == rail else ROW_BUS


def stack_height(nets: list[str], rail: str) -> int:
    """Height of the Metal2 buses of `nets` stacked over the fingers."""
    return sum(bus_height(net, rail) for net in nets) + kit.BUS_SPACE * (len(nets) - 1)


def plan(cell: Cell, index: int, sequence: str):
    """Gates (device, net, length), the net of every diffusion, and the netlist of one row."""
    gates, instances = [], []
    diffusions = row_diffusions(cell, sequence)
    if cell.tiers:
        for place in range(len(sequence)):
            tiers = cell.tiers if place % 2 == 0 else cell.tiers[::-1]
            gates += [(tier.name, tier.gate, tier.l) for tier in tiers]
            for level, tier in enumerate(cell.tiers):
                instances.append(Instance(f"{tier.name}_{index}_{place}", cell.chain[level + 1], tier.gate,
                                          cell.chain[level], cell.bulk, cell.kind.model, cell.w, tier.l, 1))
    else:
        for place, key in enumerate(sequence):
            device = cell.device(key)
            gates += [(device.name, device.gate, cell.l)] * cell.fingers
            instances.append(Instance(f"{device.name}_{index}_{place}", device.drain, device.gate, device.source,
                                      cell.bulk, cell.kind.model, cell.w * cell.fingers, cell.l, cell.fingers))

    # dummies at both ends, as long as the finger beside them
    left = [("", cell.dummy_net, gates[0][2])] * cell.dummies
    right = [("", cell.dummy_net, gates[-1][2])] * cell.dummies
    inner_left, inner_right = diffusions[0], diffusions[-1]
    diffusions = [cell.dummy_net] * cell.dummies + diffusions + [cell.dummy_net] * cell.dummies
    gates = left + gates + right
    for number in range(cell.dummies):
        outer = number < cell.dummies - 1
        instances.append(Instance(f"dummy_{index}_left{number}", cell.dummy_net, cell.dummy_net,
                                  cell.dummy_net if outer else inner_left, cell.bulk, cell.kind.model,
                                  cell.w, left[number][2], 1))
        instances.append(Instance(f"dummy_{index}_right{number}", cell.dummy_net, cell.dummy_net,
                                  cell.dummy_net if outer else inner_right, cell.bulk, cell.kind.model,
                                  cell.w, right[number][2], 1))
    return gates, diffusions, instances


def strip(layout: Layout, fingers: list[Finger], edge: int, below: bool):
    """Poly contacts of `fingers` in the gate strip beside the diffusion edge at y `edge`, each with a
    Via1 up to the strip's bus but a dummy's."""
    def band(near: int, far: int) -> tuple[int, int]:
        return (edge - far, edge - near) if below else (edge + near, edge + far)

    half = kit.STRIP_PAD_WIDTH // 2
    for finger in fingers:
        length = finger.x1 - finger.x0
        pad_extra = -(-(kit.POLY_PAD - length) // 2 // kit.GRID) * kit.GRID if length < kit.POLY_PAD else 0
        centre = finger.contact
        neck_y0, neck_y1 = band(0, kit.STRIP_PAD_NEAR)
        pad_y0, pad_y1 = band(kit.STRIP_PAD_NEAR, kit.STRIP_PAD_FAR)
        cont_y0, cont_y1 = band(kit.STRIP_CONT_NEAR, kit.STRIP_CONT_NEAR + kit.CONT)
        metal_y0, metal_y1 = band(kit.STRIP_M1_NEAR, kit.STRIP_M1_FAR)
        layout.add("poly", finger.x0, neck_y0, finger.x1, neck_y1)
        layout.add("poly", finger.x0 - pad_extra, pad_y0, finger.x1 + pad_extra, pad_y1)
        layout.add("pc", centre - kit.CONT // 2, cont_y0, centre + kit.CONT // 2, cont_y1)
        layout.add("m1", centre - half, metal_y0, centre + half, metal_y1)
        if finger.device:
            via_y0, via_y1 = band(kit.STRIP_MIDDLE - kit.VIA // 2, kit.STRIP_MIDDLE + kit.VIA // 2)
            layout.add("via1", centre - kit.VIA // 2, via_y0, centre + kit.VIA // 2, via_y1)


def draw(cell: Cell, index: int, sequence: str, gate_nets: list[str], diffusion_nets: list[str]) -> Row:
    """Draw row `index` of `cell` from its unit sequence; strips and buses follow the order of the net lists."""
    kind = cell.kind
    w = cell.w
    gates, diffusions, instances = plan(cell, index, sequence)

    active_gates = {net for name, net, _ in gates if name}
    strips = [net for net in gate_nets if net in active_gates]
    if len(strips) > 2:
        raise RowError(f"row {index} has {len(strips)} gate nets ({', '.join(strips)}); a row contacts two at most,"
                       " one at each end of its fingers")
    stacked = [net for net in diffusion_nets if net in diffusions]

    # vertical plan: gate strip, diffusion under its bus stack, second gate strip
    diffusion_y0 = kit.STRIP_DEPTH
    diffusion_y1 = diffusion_y0 + w
    low = diffusion_y0 + kit.STACK_MARGIN
    high = diffusion_y1 - (kit.STACK_MARGIN if len(strips) > 1 else 0)
    needed = stack_height(stacked, cell.ring_net)
    if needed > high - low:
        raise RowError(f"row {index}: fingers {w / 1000:.3f} um wide cannot carry the {needed / 1000:.3f} um"
                       f" of Metal2 buses for {', '.join(stacked)}; they need to be at least"
                       f" {(needed + w - (high - low)) / 1000:.3f} um")
    buses = []
    y = low + ((high - low - needed) // 2 // kit.GRID) * kit.GRID
    diffusion_bus = {}
    for net in stacked:
        size = bus_height(net, cell.ring_net)
        diffusion_bus[net] = (y, y + size)
        buses.append((net, y, y + size))
        y += size + kit.BUS_SPACE
    for number, net in enumerate(strips):
        middle = diffusion_y1 + kit.STRIP_MIDDLE if number else diffusion_y0 - kit.STRIP_MIDDLE
        buses.append((net, middle - kit.BUS // 2, middle + kit.BUS // 2))
    height = diffusion_y1 + (kit.STRIP_DEPTH if len(strips) > 1 else kit.GATE_ENDCAP)

    # horizontal plan: a contacted diffusion before every gate and after the last
    edges = []
    x = kit.SD_WIDTH
    for _, _, length in gates:
        edges.append((x, x + length))
        x += length + kit.SD_WIDTH
    width = x
    centres = [kit.SD_WIDTH // 2] + [x1 + kit.SD_WIDTH // 2 for _, x1 in edges]

    layout = Layout()
    layout.add(kind.diffusion, 0, diffusion_y0, width, diffusion_y1)
    half = kit.M1_STRIP // 2

    # gates, each contacted in the strip of its net, dummies in the first
    fingers = []
    for (device, net, length), (x0, x1) in zip(gates, edges):
        layout.add(kind.transistor, x0, diffusion_y0, x1, diffusion_y1)
        centre = x0 + ((x1 - x0 - kit.CONT) // 2 // kit.GRID) * kit.GRID + kit.CONT // 2
        fingers.append(Finger(device, net, x0, x1, centre))
    contacted = [strips.index(finger.gate) if finger.device else 0 for finger in fingers]
    for number in range(len(strips)):
        edge = diffusion_y1 if number else diffusion_y0
        strip(layout, [finger for finger, end in zip(fingers, contacted) if end == number], edge, not number)
    for finger, end in zip(fingers, contacted):
        if end:
            layout.add("poly", finger.x0, diffusion_y0 - kit.GATE_ENDCAP, finger.x1, diffusion_y0)
        else:
            layout.add("poly", finger.x0, diffusion_y1, finger.x1, diffusion_y1 + kit.GATE_ENDCAP)

    # contacted diffusion under a Metal1 strip, with a Via1 where it crosses its own bus
    for number, (net, centre) in enumerate(zip(diffusions, centres)):
        layout.add(kind.diffusion_contact, centre - kit.CONT // 2, diffusion_y0 + kit.CONT_IN_DIFF,
                   centre + kit.CONT // 2, diffusion_y1 - kit.CONT_IN_DIFF)
        outer = number == 0 or number == len(diffusions) - 1
        strip_y0 = diffusion_y0 - kit.STRIP_M1_FAR if outer else diffusion_y0 + kit.CONT_IN_DIFF - kit.M1_CONT_END
        layout.add("m1", centre - half, strip_y0, centre + half, diffusion_y1 - kit.CONT_IN_DIFF + kit.M1_CONT_END)
        bus_y0, bus_y1 = diffusion_bus[net]
        via_y0, via_y1 = bus_y0 + (ROW_BUS - kit.VIA) // 2, bus_y1 - (ROW_BUS - kit.VIA) // 2
        layout.add("via1", centre - kit.VIA // 2, via_y0, centre + kit.VIA // 2, via_y1)

    # dummy gates tied to the outer strip at each end, in the first gate strip
    pad_y0, pad_y1 = diffusion_y0 - kit.STRIP_M1_FAR, diffusion_y0 - kit.STRIP_M1_NEAR
    layout.add("m1", centres[0] - half, pad_y0, fingers[cell.dummies - 1].contact + half, pad_y1)
    layout.add("m1", fingers[-cell.dummies].contact - half, pad_y0, centres[-1] + half, pad_y1)

    # Metal2 buses across the row
    for net, bus_y0, bus_y1 in buses:
        layout.add("m2", 0, bus_y0, width, bus_y1)

    return Row(layout=layout, width=width, height=height, diffusion=(diffusion_y0, diffusion_y1),
               buses=buses, fingers=fingers, instances=instances)
