"""Build the views of cells from their YAML: SPICE subcircuit and Magic Tcl."""

import os
import sys
from pathlib import Path

from . import array, composite, netlist
from .records import BuildError, Composite, load
from .rows import RowError

GENERATORS = {"current_mirror": array.build, "steering_pair": array.build, "cascode_stack": array.build}


def views(path, out="build") -> dict[Path, str]:
    """Every file of one cell, rendered in memory; raises BuildError on bad input."""
    cell = load(path)
    out = Path(out)
    if isinstance(cell, Composite):
        return composite_views(path, cell, out)
    try:
        built = GENERATORS[cell.primitive](cell)
    except RowError as error:
        raise BuildError(path, cell.name, str(error)) from None
    labelled = {label.net for label in built.layout.labels}
    missing = [port for port in cell.ports if port not in labelled]
    if missing:
        raise BuildError(path, cell.name, f"ports {', '.join(missing)} reach no metal that can carry a label")
    script = out / "magic" / f"{cell.name}.tcl"
    gds = out / "gds" / f"{cell.name}.part.gds"
    return {
        out / "spice" / f"{cell.name}.spice": netlist.spice(built),
        out / "cdl" / f"{cell.name}.cdl": netlist.cdl(built),
        script: netlist.magic(built, script=str(script), gds=str(gds)),
    }


def composite_views(path, cell: Composite, out: Path) -> dict[Path, str]:
    cells = {name: load(Path(path).parent / f"{name}.yaml") for name in cell.cells}
    try:
        drawn = composite.draw(cell, cells)
    except (RowError, composite.LayoutError, ValueError) as error:
        raise BuildError(path, cell.name, str(error)) from None
    script = out / "magic" / f"{cell.name}.tcl"
    gds = out / "gds" / f"{cell.name}.part.gds"
    boxes = "".join(f"{x0},{y0},{x1},{y1}\n" for x0, y0, x1, y1 in drawn.extblock)
    return {out / "spice" / f"{cell.name}.spice": netlist.composite_spice(cell),
            out / "cdl" / f"{cell.name}.cdl": composite_cdl(cell, cells),
            script: netlist.magic(drawn, script=str(script), gds=str(gds)),
            out / "magic" / f"{cell.name}.extblock": boxes}


def composite_cdl(cell: Composite, cells: dict) -> str:
    """The composite's LVS netlist after every cell below it, deepest first, which the kit's deck
    reads from one file."""
    parts = []
    for name in cell.cells:
        child = cells[name]
        parts.append(netlist.composite_cdl(child) if isinstance(child, Composite)
                     else netlist.cdl(GENERATORS[child.primitive](child)))
    return "".join(parts) + netlist.composite_cdl(cell)


def outputs(path, out="build") -> list[Path]:
    name = Path(path).stem
    out = Path(out)
    return [out / "spice" / f"{name}.spice", out / "cdl" / f"{name}.cdl", out / "magic" / f"{name}.tcl",
            out / "magic" / f"{name}.extblock", out / "gds" / f"{name}.gds"]


def write(files: dict[Path, str]):
    """Write through temporary files, so that a file in build/ is either whole or absent."""
    for target, text in files.items():
        target.parent.mkdir(parents=True, exist_ok=True)
        temporary = target.with_name(target.name + ".tmp")
        temporary.write_text(text)
        os.replace(temporary, target)


def layout_cells(paths) -> list[str]:
    """Names of the cells that are drawn, every one of them; raises BuildError on bad input."""
    return [cell.name for cell in map(load, paths)]


def main(arguments: list[str]) -> int:
    if arguments[:1] == ["--layout-cells"]:
        try:
            print(" ".join(layout_cells(arguments[1:])))
        except BuildError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    out = "build"
    if arguments[:1] == ["--out"]:
        out, arguments = arguments[1], arguments[2:]
    if not arguments:
        print("usage: python3 -m twinpump [--out DIR] CELL.yaml ...", file=sys.stderr)
        return 2
    for path in arguments:
        try:
            files = views(path, out)
        except BuildError as error:
            # a bad cell leaves none of its old views behind
            for stale in outputs(path, out):
                stale.unlink(missing_ok=True)
            print(f"error: {error}", file=sys.stderr)
            return 1
        write(files)
    return 0
