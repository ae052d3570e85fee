"""Add EXTBlock (111/0) to a GDS that Magic wrote, over the rppd resistors that it leaves bare."""

import sys
from pathlib import Path

import klayout.db as db

from . import kit

LAYER = (111, 0)


class ExtblockError(Exception):
    pass


def parse_box(text: str) -> tuple[int, int, int, int]:
    try:
        box = tuple(int(value) for value in text.split(","))
    except ValueError:
        raise ExtblockError(f"box '{text}' must be four whole numbers of nm, x0,y0,x1,y1") from None
    if len(box) != 4:
        raise ExtblockError(f"box '{text}' must be four whole numbers of nm, x0,y0,x1,y1")
    return box


def add(in_path, out_path, cell: str, boxes):
    """Copy `in_path` to `out_path` with EXTBlock boxes (nm) in `cell`; ExtblockError on bad input."""
    in_path = Path(in_path)
    for box in boxes:
        x0, y0, x1, y1 = box
        if any(value % kit.GRID for value in box):
            raise ExtblockError(f"box {x0},{y0},{x1},{y1} is off the {kit.GRID} nm grid")
        if x1 <= x0 or y1 <= y0:
            raise ExtblockError(f"box {x0},{y0},{x1},{y1} is empty")
    if not in_path.is_file():
        raise ExtblockError(f"{in_path}: no such file")

    # KLayout reads some broken files without complaint, so a GDS with no cells counts as unreadable
    layout = db.Layout()
    try:
        layout.read(str(in_path))
    except RuntimeError as error:
        raise ExtblockError(f"{in_path}: unreadable ({str(error).splitlines()[0]})") from None
    if layout.cells() == 0:
        raise ExtblockError(f"{in_path}: unreadable, it holds no cell")
    if not layout.has_cell(cell):
        raise ExtblockError(f"{in_path}: no cell {cell}")

    target = layout.cell(cell)
    layer = layout.layer(*LAYER)
    scale = 1e-3 / layout.dbu
    for x0, y0, x1, y1 in boxes:
        target.shapes(layer).insert(db.Box(*(round(value * scale) for value in (x0, y0, x1, y1))))
    try:
        layout.write(str(out_path))
    except RuntimeError as error:
        raise ExtblockError(f"{out_path}: cannot write ({str(error).splitlines()[0]})") from None


def main(arguments: list[str]) -> int:
    if len(arguments) < 4:
        print("usage: python3 -m twinpump.extblock IN.gds OUT.gds CELL x0,y0,x1,y1 ...", file=sys.stderr)
        return 2
    in_path, out_path, cell = arguments[:3]
    try:
        add(in_path, out_path, cell, [parse_box(text) for text in arguments[3:]])
    except (ExtblockError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
