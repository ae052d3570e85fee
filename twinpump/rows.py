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


def draw(cell: Cell, index: int, sequence: str, gate_nets: list[str], diffusion_nets: list[str]) -> Row:
    """Draw row `index` of `cell` from its unit sequence; buses follow the order of the net lists."""
    kind = cell.kind
    w, l = cell.w, cell.l
    pitch = l + kit.SD_WIDTH

    # fingers and the net of every diffusion between them
    gates, diffusions = [], [cell.dummy_net] * cell.dummies
    gates += [("", cell.dummy_net)] * cell.dummies
    previous = None
    for position, key in enumerate(sequence):
        device = cell.device(key)
        if previous is not None and previous.source != device.source:
            raise RowError(f"row {index}: units {previous.name} and {device.name} would share a diffusion"
                           f" on different nets ({previous.source}, {device.source})")
        for finger in range(cell.fingers):
            diffusions.append(device.source if finger % 2 == 0 else device.drain)
            gates.append((device.name, device.gate))
        previous = device
    diffusions.append(previous.source)
    diffusions += [cell.dummy_net] * cell.dummies
    gates += [("", cell.dummy_net)] * cell.dummies

    active_gates = [net for name, net in gates if name]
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
    width = len(gates) * pitch + kit.SD_WIDTH

    layout.add(kind.diffusion, 0, diffusion_y0, width, diffusion_y1)

    # gates
    fingers = []
    pad_extra = max(0, -(-(kit.POLY_PAD - l) // 2 // kit.GRID) * kit.GRID) if l < kit.POLY_PAD else 0
    for number, (device, net) in enumerate(gates):
        x0 = kit.SD_WIDTH + number * pitch
        x1 = x0 + l
        layout.add(kind.transistor, x0, diffusion_y0, x1, diffusion_y1)
        layout.add("poly", x0, diffusion_y1, x1, diffusion_y1 + kit.GATE_ENDCAP)
        layout.add("poly", x0, contact_y1 + kit.CONT_IN_DIFF, x1, diffusion_y0)
        pad_x0, pad_x1 = x0 - pad_extra, x1 + pad_extra
        layout.add("poly", pad_x0, contact_y0 - kit.CONT_IN_DIFF, pad_x1, contact_y1 + kit.CONT_IN_DIFF)
        contact_x0 = pad_x0 + ((pad_x1 - pad_x0 - kit.CONT) // 2 // kit.GRID) * kit.GRID
        centre = contact_x0 + kit.CONT // 2
        layout.add("pc", contact_x0, contact_y0, contact_x0 + kit.CONT, contact_y1)
        fingers.append(Finger(device, net, x0, x1, centre))
        half = kit.M1_STRIP // 2
        if device:
            bus_y0, _ = gate_bus[net]
            via_y0 = bus_y0 + (kit.BUS - kit.VIA) // 2
            layout.add("m1", centre - half, via_y0 - kit.VIA_END, centre + half, contact_y1)
            layout.add("via1", centre - kit.VIA // 2, via_y0, centre + kit.VIA // 2, via_y0 + kit.VIA)
        else:
            layout.add("m1", centre - half, contact_y0, centre + half, contact_y1)

    # contacted diffusion and its strip up to the bus
    strip_bottom = diffusion_y0 + kit.CONT_IN_DIFF - kit.M1_CONT_END
    for number, net in enumerate(diffusions):
        centre = number * pitch + kit.SD_WIDTH // 2
        half = kit.M1_STRIP // 2
        layout.add(kind.diffusion_contact, centre - kit.CONT // 2, diffusion_y0 + kit.CONT_IN_DIFF,
                   centre + kit.CONT // 2, diffusion_y1 - kit.CONT_IN_DIFF)
        bus_y0, bus_y1 = diffusion_bus[net]
        via_y0, via_y1 = bus_y0 + (kit.BUS - kit.VIA) // 2, bus_y1 - (kit.BUS - kit.VIA) // 2
        outer = number == 0 or number == len(diffusions) - 1
        layout.add("m1", centre - half, contact_y0 if outer else strip_bottom, centre + half, via_y1 + kit.VIA_END)
        layout.add("via1", centre - kit.VIA // 2, via_y0, centre + kit.VIA // 2, via_y1)

    # dummy gates tied to the outer strip at each end
    half = kit.M1_STRIP // 2
    first_outer = kit.SD_WIDTH // 2
    last_outer = (len(diffusions) - 1) * pitch + kit.SD_WIDTH // 2
    layout.add("m1", first_outer - half, contact_y0, fingers[cell.dummies - 1].contact + half, contact_y1)
    layout.add("m1", fingers[-cell.dummies].contact - half, contact_y0, last_outer + half, contact_y1)

    # Metal2 buses across the row
    for net, bus_y0, bus_y1 in buses:
        layout.add("m2", 0, bus_y0, width, bus_y1)

    instances = _instances(cell, index, sequence)
    return Row(layout=layout, width=width, height=height, diffusion=(diffusion_y0, diffusion_y1),
               buses=buses, fingers=fingers, instances=instances)


def _instances(cell: Cell, index: int, sequence: str) -> list[Instance]:
    """One instance for each unit and each dummy finger, named by row and place."""
    model = cell.kind.model
    found = []
    for side in ("left", "right"):
        for number in range(cell.dummies):
            source = cell.dummy_net
            if number == cell.dummies - 1:
                # the innermost dummy shares the neighbouring unit's source
                source = cell.device(sequence[0] if side == "left" else sequence[-1]).source
            found.append(Instance(f"dummy_{index}_{side}{number}", cell.dummy_net, cell.dummy_net, source,
                                  cell.bulk, model, cell.w, cell.l, 1))
    for place, key in enumerate(sequence):
        device = cell.device(key)
        found.append(Instance(f"{device.name}_{index}_{place}", device.drain, device.gate, device.source,
                              cell.bulk, model, cell.w * cell.fingers, cell.l, cell.fingers))
    return found
