"""Matched transistor arrays: dense rows stacked as written, Metal3 straps joining each net, one guard ring."""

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


@dataclass
class Content:
    layout: Layout
    rows: list[transistor_rows.Row]
    offsets: list[tuple[int, int]]
    straps: dict[str, int]          # x of each net's Metal3 strap
    instances: list[transistor_rows.Instance]

    def vias(self, net: str) -> list[int]:
        """y of the middle of every bus of `net`, where its strap takes a Via2."""
        return [dy + (y0 + y1) // 2 for row, (dx, dy) in zip(self.rows, self.offsets)
                for bus_net, y0, y1 in row.buses if bus_net == net]


def content(cell: Cell) -> Content:
    """Rows and buses of `cell` without ring or straps, which an array or a composite adds."""
    plans = [transistor_rows.plan(cell, index, sequence) for index, sequence in enumerate(cell.rows)]
    gate_nets = list(dict.fromkeys(net for gates, _, _ in plans for device, net, _ in gates if device))
    diffusion_nets = list(dict.fromkeys(net for _, diffusions, _ in plans for net in diffusions))
    if cell.ring_net in diffusion_nets:
        # the rail bus first, nearest the gate strip
        diffusion_nets.remove(cell.ring_net)
        diffusion_nets.insert(0, cell.ring_net)

    drawn = [transistor_rows.draw(cell, index, sequence, gate_nets, diffusion_nets)
             for index, sequence in enumerate(cell.rows)]
    widest = max(row.width for row in drawn)

    # rows from the bottom up, each centred on the widest; a row that ends in a gate strip's bus keeps
    # M2.e's space from the bus at the foot of the next row
    layout = Layout()
    offsets = []
    y = 0
    for row in drawn:
        dx = ((widest - row.width) // 2 // kit.GRID) * kit.GRID
        offsets.append((dx, y))
        layout.extend(row.layout, dx, y)
        on_top = any(bus_y1 == row.height for _, _, bus_y1 in row.buses)
        y += row.height + (kit.WIDE_M2_SPACE if on_top else kit.M2_SPACE)
    rows_box = layout.bbox()

    # one Metal3 strap for each net, centred on the rows
    nets = [net for net in cell.nets if any(net == bus[0] for row in drawn for bus in row.buses)]
    centre = (rows_box[0] + rows_box[2]) // 2
    straps = {}
    for number, net in enumerate(nets):
        x = centre + ((2 * number - (len(nets) - 1)) * kit.STRAP_PITCH) // 2
        straps[net] = (x // kit.GRID) * kit.GRID

    # buses reach past the outer straps, so that no via lands on a bus end
    reach_x0 = min(straps.values()) - kit.STRAP // 2 - kit.VIA_END
    reach_x1 = max(straps.values()) + kit.STRAP // 2 + kit.VIA_END
    for row, (dx, dy) in zip(drawn, offsets):
        for net, y0, y1 in row.buses:
            if reach_x0 < dx or reach_x1 > dx + row.width:
                layout.add("m2", min(reach_x0, dx), dy + y0, max(reach_x1, dx + row.width), dy + y1)
    instances = [instance for row in drawn for instance in row.instances]
    return Content(layout, drawn, offsets, straps, instances)


def build(cell: Cell) -> Array:
    inside = content(cell)
    layout, drawn, offsets, straps = inside.layout, inside.rows, inside.offsets, inside.straps
    box = layout.bbox()

    ring_layout, ring = guard_ring.draw(cell.ring, cell.ring_net, box)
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

    # straps run from the lowest bus to the ring's outer edge, with a via on every bus of their net
    bottom = box[1]
    top = ring.outer[3]
    for net, x in straps.items():
        layout.add("m3", x - kit.STRAP // 2, bottom, x + kit.STRAP // 2, top)
        for row, (dx, dy) in zip(drawn, offsets):
            for bus_net, y0, y1 in row.buses:
                if bus_net == net:
                    middle = dy + (y0 + y1) // 2
                    layout.add("via2", x - kit.VIA // 2, middle - kit.VIA // 2, x + kit.VIA // 2, middle + kit.VIA // 2)
        if net in cell.ports:
            layout.labels.append(Label(net, "m3", x - kit.STRAP // 2, top - kit.STRAP, x + kit.STRAP // 2, top))

    # a ring net with no bus of its own is labelled on the ring's top side
    labelled = {label.net for label in layout.labels}
    if cell.ring_net in cell.ports and cell.ring_net not in labelled:
        x0, _, x1, y1 = ring.metal
        middle = (x0 + x1) // 2
        layout.labels.append(Label(cell.ring_net, "m1", middle - kit.STRAP // 2, y1 - kit.RING_METAL,
                                   middle + kit.STRAP // 2, y1))

    return Array(cell, layout, drawn, offsets, inside.instances, ring)
