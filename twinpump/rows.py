"""Transistor rows drawn finger by finger, with shared diffusion and dummies at both ends.

A row, from the bottom: one Metal2 bus for each gate net, the poly contacts of every finger,
the diffusion, and one Metal2 bus for each diffusion net. Each contacted diffusion carries a
Metal1 strip up to its own bus, and each gate a Metal1 pad down to its own bus.
"""

from dataclasses import dataclass, field

from . import kit
from .geometry import Layout
from .records import Cell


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


def bus_height(net: str, rail: str) -> int:
    return kit.RAIL_BUS if net == rail else kit.BUS


def plan(cell: Cell, index: int, sequence: str):
    """Gates (device, net, length), the net of every diffusion, and the netlist of one row."""
    gates, diffusions, instances = [], [], []
    if cell.tiers:
        for place in range(len(sequence)):
            forward = place % 2 == 0
            tiers = cell.tiers if forward else cell.tiers[::-1]
            chain = cell.chain if forward else cell.chain[::-1]
            if diffusions and diffusions[-1] != chain[0]:
                raise RowError(f"row {index}: stack units {place - 1} and {place} meet on different nets")
            diffusions += list(chain[1:]) if diffusions else list(chain)
            gates += [(tier.name, tier.gate, tier.l) for tier in tiers]
            for level, tier in enumerate(cell.tiers):
                instances.append(Instance(f"{tier.name}_{index}_{place}", cell.chain[level + 1], tier.gate,
                                          cell.chain[level], cell.bulk, cell.kind.model, cell.w, tier.l, 1))
    else:
        previous = None
        for place, key in enumerate(sequence):
            device = cell.device(key)
            if previous is not None and previous.source != device.source:
                raise RowError(f"row {index}: units {previous.name} and {device.name} would share a diffusion"
                               f" on different nets ({previous.source}, {device.source})")
            for finger in range(cell.fingers):
                diffusions.append(device.source if finger % 2 == 0 else device.drain)
                gates.append((device.name, device.gate, cell.l))
            instances.append(Instance(f"{device.name}_{index}_{place}", device.drain, device.gate, device.source,
                                      cell.bulk, cell.kind.model, cell.w * cell.fingers, cell.l, cell.fingers))
            previous = device
        diffusions.append(previous.source)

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


def draw(cell: Cell, index: int, sequence: str, gate_nets: list[str], diffusion_nets: list[str]) -> Row:
    """Draw row `index` of `cell` from its unit sequence; buses follow the order of the net lists."""
    kind = cell.kind
    w = cell.w
    gates, diffusions, instances = plan(cell, index, sequence)

    active_gates = [net for name, net, _ in gates if name]
    used_gate_nets = [net for net in gate_nets if net in active_gates]
    used_diffusion_nets = [net for net in diffusion_nets if net in diffusions]

    # vertical plan
    layout = Layout()
    buses = []
    y = 0
    gate_bus = {}
    for net in gate_nets:
        if net in used_gate_nets:
            gate_bus[net] = (y, y + kit.BUS)
            buses.append((net, y, y + kit.BUS))
        y += kit.BUS + kit.BUS_SPACE
    contact_y0 = y
    contact_y1 = contact_y0 + kit.CONT
    diffusion_y0 = contact_y1 + kit.PC_TO_DIFF
    diffusion_y1 = diffusion_y0 + w
    y = diffusion_y1 + kit.GATE_ENDCAP + kit.BUS_SPACE
    diffusion_bus = {}
    for net in diffusion_nets:
        height = bus_height(net, cell.ring_net)
        if net in used_diffusion_nets:
            diffusion_bus[net] = (y, y + height)
            buses.append((net, y, y + height))
        y += height + kit.BUS_SPACE
    height = y - kit.BUS_SPACE

    # horizontal plan: a contacted diffusion before every gate and after the last
    edges = []
    x = kit.SD_WIDTH
    for _, _, length in gates:
        edges.append((x, x + length))
        x += length + kit.SD_WIDTH
    width = x
    centres = [kit.SD_WIDTH // 2] + [x1 + kit.SD_WIDTH // 2 for _, x1 in edges]

    layout.add(kind.diffusion, 0, diffusion_y0, width, diffusion_y1)
    half = kit.M1_STRIP // 2

    # gates
    fingers = []
    for (device, net, length), (x0, x1) in zip(gates, edges):
        pad_extra = -(-(kit.POLY_PAD - length) // 2 // kit.GRID) * kit.GRID if length < kit.POLY_PAD else 0
        layout.add(kind.transistor, x0, diffusion_y0, x1, diffusion_y1)
        layout.add("poly", x0, diffusion_y1, x1, diffusion_y1 + kit.GATE_ENDCAP)
        layout.add("poly", x0, contact_y1 + kit.CONT_IN_DIFF, x1, diffusion_y0)
        pad_x0, pad_x1 = x0 - pad_extra, x1 + pad_extra
        layout.add("poly", pad_x0, contact_y0 - kit.CONT_IN_DIFF, pad_x1, contact_y1 + kit.CONT_IN_DIFF)
        contact_x0 = pad_x0 + ((pad_x1 - pad_x0 - kit.CONT) // 2 // kit.GRID) * kit.GRID
        centre = contact_x0 + kit.CONT // 2
        layout.add("pc", contact_x0, contact_y0, contact_x0 + kit.CONT, contact_y1)
        fingers.append(Finger(device, net, x0, x1, centre))
        if device:
            bus_y0, _ = gate_bus[net]
            via_y0 = bus_y0 + (kit.BUS - kit.VIA) // 2
            layout.add("m1", centre - half, via_y0 - kit.VIA_END, centre + half, contact_y1)
            layout.add("via1", centre - kit.VIA // 2, via_y0, centre + kit.VIA // 2, via_y0 + kit.VIA)
        else:
            layout.add("m1", centre - half, contact_y0, centre + half, contact_y1)

    # contacted diffusion and its strip up to the bus
    strip_bottom = diffusion_y0 + kit.CONT_IN_DIFF - kit.M1_CONT_END
    for number, (net, centre) in enumerate(zip(diffusions, centres)):
        layout.add(kind.diffusion_contact, centre - kit.CONT // 2, diffusion_y0 + kit.CONT_IN_DIFF,
                   centre + kit.CONT // 2, diffusion_y1 - kit.CONT_IN_DIFF)
        bus_y0, bus_y1 = diffusion_bus[net]
        via_y0, via_y1 = bus_y0 + (kit.BUS - kit.VIA) // 2, bus_y1 - (kit.BUS - kit.VIA) // 2
        outer = number == 0 or number == len(diffusions) - 1
        layout.add("m1", centre - half, contact_y0 if outer else strip_bottom, centre + half, via_y1 + kit.VIA_END)
        layout.add("via1", centre - kit.VIA // 2, via_y0, centre + kit.VIA // 2, via_y1)

    # dummy gates tied to the outer strip at each end
    layout.add("m1", centres[0] - half, contact_y0, fingers[cell.dummies - 1].contact + half, contact_y1)
    layout.add("m1", fingers[-cell.dummies].contact - half, contact_y0, centres[-1] + half, contact_y1)

    # Metal2 buses across the row
    for net, bus_y0, bus_y1 in buses:
        layout.add("m2", 0, bus_y0, width, bus_y1)

    return Row(layout=layout, width=width, height=height, diffusion=(diffusion_y0, diffusion_y1),
               buses=buses, fingers=fingers, instances=instances)
