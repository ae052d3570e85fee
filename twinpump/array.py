"""Matched transistor arrays: rows stacked as written, Metal3 straps joining each net, one guard ring."""

from dataclasses import dataclass

from . import kit, ring as guard_ring, rows as transistor_rows
from .geometry import Label, Layout
from .records import Cell


@dataclass
class Array:
    cell: Cell
    layout: Layout
    rows: list[transistor_rows.Row]
    offsets: list[tuple[int, int]]
    instances: list[transistor_rows.Instance]
    ring: guard_ring.Ring


def build(cell: Cell) -> Array:
    gate_nets = list(dict.fromkeys(device.gate for device in cell.devices))
    diffusion_nets = [cell.ring_net] if any(d.source == cell.ring_net for d in cell.devices) else []
    diffusion_nets += [net for net in dict.fromkeys(
        [device.source for device in cell.devices] + [device.drain for device in cell.devices]
        + [cell.dummy_net]) if net not in diffusion_nets]

    drawn = [transistor_rows.draw(cell, index, sequence, gate_nets, diffusion_nets)
             for index, sequence in enumerate(cell.rows)]
    widest = max(row.width for row in drawn)

    # rows from the bottom up, each centred on the widest
    layout = Layout()
    offsets = []
    y = 0
    for row in drawn:
        dx = ((widest - row.width) // 2 // kit.GRID) * kit.GRID
        offsets.append((dx, y))
        layout.extend(row.layout, dx, y)
        y += row.height + kit.BUS_SPACE
    content = layout.bbox()

    ring_layout, ring = guard_ring.draw(cell.ring, cell.ring_net, content)
    layout.extend(ring_layout)

    # rail buses run over the ring and drop onto its metal at both sides
    left, right, _, _ = ring.metal_centres
    for row, (dx, dy) in zip(drawn, offsets):
        for net, y0, y1 in row.buses:
            if net != cell.ring_net:
                continue
            layout.add("m2", ring.metal[0], dy + y0, ring.metal[2], dy + y1)
            for x in (left, right):
                layout.add("via1", x - kit.VIA // 2, dy + y0 + kit.VIA_END + kit.GRID,
                           x + kit.VIA // 2, dy + y1 - kit.VIA_END - kit.GRID)

    # one Metal3 strap for each net, from the lowest bus to the ring's outer edge
    nets = [net for net in cell.nets if any(net == bus[0] for row in drawn for bus in row.buses)]
    centre = (content[0] + content[2]) // 2
    bottom = content[1]
    top = ring.outer[3]
    for number, net in enumerate(nets):
        x = centre + ((2 * number - (len(nets) - 1)) * kit.STRAP_PITCH) // 2
        x = (x // kit.GRID) * kit.GRID
        layout.add("m3", x - kit.STRAP // 2, bottom, x + kit.STRAP // 2, top)
        for row, (dx, dy) in zip(drawn, offsets):
            for bus_net, y0, y1 in row.buses:
                if bus_net == net:
                    middle = dy + (y0 + y1) // 2
                    layout.add("via2", x - kit.VIA // 2, middle - kit.VIA // 2, x + kit.VIA // 2, middle + kit.VIA // 2)
        if net in cell.ports:
            layout.labels.append(Label(net, "m3", x - kit.STRAP // 2, top - kit.STRAP, x + kit.STRAP // 2, top))

    instances = [instance for row in drawn for instance in row.instances]
    return Array(cell, layout, drawn, offsets, instances, ring)
