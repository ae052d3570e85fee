"""Drawn area and gate density of built cells, read from their GDS."""

import sys
from pathlib import Path

from . import invariants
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
        raise invariants.CheckError(f"{cell.name} has no layout drawn yet")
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
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
