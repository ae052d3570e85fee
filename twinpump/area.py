"""Drawn area and gate density of built cells, read from their GDS."""

import sys
from pathlib import Path

import klayout.db as kdb

from . import array, composite, invariants, kit
from .records import BuildError, Composite, load

GATE_TOLERANCE = 0.001      # drawn against netlist gate area, relative


def netlist_gate_area(text: str, cell: str) -> float:
    """Sum of W x L over the devices of the subcircuit `cell`, dummies left out, in um2."""
    return sum(float(match[7]) * float(match[8]) for match in invariants.netlist_lines(text, cell)
               if not match[1].startswith("dummy_"))


def compare_gate_area(drawn_um2: float, netlist_um2: float):
    """CheckError when the drawn gate area is not the netlist's within GATE_TOLERANCE."""
    if netlist_um2 <= 0 or abs(drawn_um2 - netlist_um2) > GATE_TOLERANCE * netlist_um2:
        raise invariants.CheckError(f"drawn gate area {drawn_um2:.3f} um2 is not the netlist's {netlist_um2:.3f} um2"
                                    f" within {GATE_TOLERANCE:.1%}")


def measure(path, build="build") -> dict:
    """Size of the cell's bounding box and its gate area, devices and dummies apart, in um and um2;
    the drawn gate area must be the netlist's."""
    cell = load(path)
    if isinstance(cell, Composite):
        return measure_composite(path, cell, build)
    drawn = invariants.read(Path(build) / "gds" / f"{cell.name}.gds", cell.name)
    x0, y0, x1, y1 = drawn.box
    device_area = sum(finger.area for finger in drawn.fingers if invariants.identify(cell, finger))
    dummy_area = sum(finger.area for finger in drawn.fingers) - device_area
    area = (x1 - x0) * (y1 - y0) / 1e6
    if len(drawn.loops) != 1 or drawn.loops[0].holes != 1:
        raise invariants.CheckError(f"{cell.name} has {len(drawn.loops)} tap loops, not one closed ring")
    h0, g0, h1, g1 = drawn.loops[0].hole
    netlist = Path(build) / "spice" / f"{cell.name}.spice"
    if not netlist.is_file():
        raise invariants.CheckError(f"{netlist} is missing")
    compare_gate_area(device_area / 1e6, netlist_gate_area(netlist.read_text(), cell.name))
    return {"cell": cell.name, "width_um": (x1 - x0) / 1000, "height_um": (y1 - y0) / 1000,
            "area_um2": area, "inside_um2": (h1 - h0) * (g1 - g0) / 1e6,
            "gate_um2": device_area / 1e6, "dummy_gate_um2": dummy_area / 1e6, "density": device_area / 1e6 / area}


def part_kind(cell: Composite, name: str, primitive: str = "") -> str:
    """Line of the area table that a placed part of a composite counts under."""
    if primitive == "current_mirror":
        return "arrays"
    if primitive == "steering_pair":
        return "pairs"
    if name.startswith("replica_"):
        return "pairs"
    if "decap" in name:
        return "decoupling"
    if name.startswith(("vlp_", "vhn_")):
        return "rail buffers"
    if name.startswith(("gate_", "drive_")) or cell.name == "cp_drive":
        return "drives and buffers"
    return "bias core"


def gds_gate_area(gds, name: str) -> tuple[tuple[int, int, int, int], float]:
    """Bounding box of the cell in nm, and the area of Activ under GatPoly in um2."""
    gds = Path(gds)
    if not gds.is_file():
        raise invariants.CheckError(f"{gds} is missing")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise invariants.CheckError(f"{gds} is not a readable GDS: {str(error).splitlines()[0]}") from None
    if not layout.has_cell(name):
        raise invariants.CheckError(f"{gds} holds no cell {name}")
    top = layout.cell(name)

    def region(layer):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*kit.GDS[layer])))

    gate = (region("activ") & region("gatpoly")).merged()
    box = top.bbox()
    scale = layout.dbu * 1000
    return ((round(box.left * scale), round(box.bottom * scale), round(box.right * scale), round(box.top * scale)),
            gate.area() * layout.dbu * layout.dbu)


def measure_composite(path, cell: Composite, build="build") -> dict:
    """Area of a drawn composite, and the area of its parts by kind, each part counted as its
    column's width times its own height; its drawn gate area less the arrays' dummies must be
    W x L over its devices."""
    cells = {name: load(Path(path).parent / f"{name}.yaml") for name in cell.cells}
    drawn = composite.draw(cell, cells)
    box, gate_um2 = gds_gate_area(Path(build) / "gds" / f"{cell.name}.gds", cell.name)

    device_nm2, dummy_nm2 = 0, 0
    for placed in cell.instances:
        child = cells[placed.cell]
        if isinstance(child, Composite):
            device_nm2 += sum(device.w * device.l for device in child.devices if device.model in kit.DEVICES)
            continue
        for instance in array.content(child).instances:
            if instance.name.startswith("dummy_"):
                dummy_nm2 += instance.w * instance.l
            else:
                device_nm2 += instance.w * instance.l
    device_nm2 += sum(device.w * device.l for device in cell.devices if device.model in kit.DEVICES)
    compare_gate_area(gate_um2 - dummy_nm2 / 1e6, device_nm2 / 1e6)

    primitives = {placed.name: cells[placed.cell].primitive for placed in cell.instances}
    parts: dict[str, float] = {}
    for group in drawn.groups:
        for column in group.columns:
            for part, _ in column.parts:
                kind = part_kind(cell, part.name, primitives.get(part.name, ""))
                parts[kind] = parts.get(kind, 0) + column.width * part.height / 1e6
    x0, y0, x1, y1 = box
    area = (x1 - x0) * (y1 - y0) / 1e6
    parts["rings, spacing and routing"] = area - sum(parts.values())
    inside = sum((group.ring.inner[2] - group.ring.inner[0]) * (group.ring.inner[3] - group.ring.inner[1])
                 for group in drawn.groups)
    mim = sum(cap.width * cap.height for cap, _, _ in drawn.capacitors) / 1e6
    return {"cell": cell.name, "width_um": (x1 - x0) / 1000, "height_um": (y1 - y0) / 1000,
            "area_um2": area, "inside_um2": inside / 1e6,
            "gate_um2": device_nm2 / 1e6, "dummy_gate_um2": dummy_nm2 / 1e6, "density": device_nm2 / 1e6 / area,
            "parts": parts, "mim_um2": mim}


def main(arguments: list[str]) -> int:
    build = "build"
    if arguments[:1] == ["--build"]:
        build, arguments = arguments[1], arguments[2:]
    if not arguments:
        print("usage: python3 -m twinpump.area [--build DIR] CELL.yaml ...", file=sys.stderr)
        return 2
    rows = []
    for path in arguments:
        try:
            rows.append(measure(path, build))
        except (BuildError, invariants.CheckError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    print(f"{'cell':<10} {'size um':>15} {'area um2':>9} {'inside um2':>10} {'gate um2':>9} {'dummy um2':>9}"
          f" {'density':>7}")
    for row in rows:
        size = f"{row['width_um']:.2f} x {row['height_um']:.2f}"
        print(f"{row['cell']:<10} {size:>15} {row['area_um2']:>9.1f} {row['inside_um2']:>10.1f} {row['gate_um2']:>9.1f}"
              f" {row['dummy_gate_um2']:>9.1f} {row['density']:>7.3f}")
    for row in rows:
        for kind, value in row.get("parts", {}).items():
            print(f"{row['cell']:<10} {kind:<28} {value:>9.1f}")
        if row.get("mim_um2"):
            print(f"{row['cell']:<10} {'MIM boxes over the cell':<28} {row['mim_um2']:>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
