"""Drawn area and gate density of built cells, read from their GDS."""

import sys
from pathlib import Path

from . import invariants
from .records import BuildError, Composite, load


def measure(path, build="build") -> dict:
    """Size of the cell's bounding box and its gate area, devices and dummies apart, in um and um2."""
    cell = load(path)
    if isinstance(cell, Composite):
        raise invariants.CheckError(f"{cell.name} has no layout drawn yet")
    drawn = invariants.read(Path(build) / "gds" / f"{cell.name}.gds", cell.name)
    x0, y0, x1, y1 = drawn.box
    device_area = sum(finger.area for finger in drawn.fingers if invariants.identify(cell, finger))
    dummy_area = sum(finger.area for finger in drawn.fingers) - device_area
    area = (x1 - x0) * (y1 - y0) / 1e6
    return {"cell": cell.name, "width_um": (x1 - x0) / 1000, "height_um": (y1 - y0) / 1000,
            "area_um2": area, "gate_um2": device_area / 1e6, "dummy_gate_um2": dummy_area / 1e6,
            "density": device_area / 1e6 / area}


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
    print(f"{'cell':<10} {'size um':>15} {'area um2':>9} {'gate um2':>9} {'dummy um2':>9} {'density':>7}")
    for row in rows:
        size = f"{row['width_um']:.2f} x {row['height_um']:.2f}"
        print(f"{row['cell']:<10} {size:>15} {row['area_um2']:>9.1f} {row['gate_um2']:>9.1f}"
              f" {row['dummy_gate_um2']:>9.1f} {row['density']:>7.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
