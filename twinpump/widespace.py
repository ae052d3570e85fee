"""Spacing beside wide metal lines (M1.e, Mn.e) in a built GDS.

The kit's KLayout deck checks Mn.e as a separation between all metal and its wide part, and that
check does not report two wide lines that face each other, such as two 0.40 um Metal2 buses 0.21 um
apart. We measure every space under the rule's value with more than 1 um of parallel run, and keep
those where at least one of the two lines is wider than the rule's width.
"""

from pathlib import Path

import klayout.db as kdb

# layer, GDS (layer, datatype), width over which a line is wide, space it must then keep, in nm
RULES = (
    ("Metal1", (8, 0), 300, 220),
    ("Metal2", (10, 0), 390, 240),
    ("Metal3", (30, 0), 390, 240),
    ("Metal4", (50, 0), 390, 240),
    ("Metal5", (67, 0), 390, 240),
)
RUN = 1000              # parallel run over which the rule applies, nm


class SpaceError(RuntimeError):
    """A GDS that is missing or cannot be read."""


def violations(region: kdb.Region, wide_over: int, space: int) -> list[kdb.EdgePair]:
    """Spaces under `space` with more than RUN of parallel run, between lines of which at least one
    is wider than `wide_over`; coordinates in nm."""
    merged = region.merged()
    half = wide_over // 2 + 1
    wide = merged.sized(-half).sized(half) & merged
    close = merged.space_check(space, False, kdb.Metrics.Euclidian, None, RUN + 1, None)
    return [pair for pair in close.each() if _beside_wide(pair.first, pair.second, wide)
            or _beside_wide(pair.second, pair.first, wide)]


def _beside_wide(edge: kdb.Edge, facing: kdb.Edge, wide: kdb.Region) -> bool:
    """True when the line behind `edge`, seen from `facing`, is wide there."""
    middle, across = edge.bbox().center(), facing.bbox().center()
    step_x = (middle.x > across.x) - (middle.x < across.x)
    step_y = (middle.y > across.y) - (middle.y < across.y)
    probe = kdb.Point(middle.x + 2 * step_x, middle.y + 2 * step_y)
    return not wide.interacting(kdb.Region(kdb.Box(probe.x - 1, probe.y - 1, probe.x + 1, probe.y + 1))).is_empty()


def check(gds, cell: str) -> list[tuple[str, int, kdb.EdgePair | None]]:
    """For every rule, its layer, the number of violations and the first of them."""
    gds = Path(gds)
    if not gds.is_file():
        raise SpaceError(f"{gds} is missing")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise SpaceError(f"{gds} is not a readable GDS: {str(error).splitlines()[0]}") from None
    if not layout.has_cell(cell):
        raise SpaceError(f"{gds} holds no cell {cell}")
    if abs(layout.dbu - 0.001) > 1e-9:
        raise SpaceError(f"{gds} has a database unit of {layout.dbu} um, not 1 nm")
    top = layout.cell(cell)
    found = []
    for name, (number, datatype), wide_over, space in RULES:
        index = layout.find_layer(number, datatype)
        region = kdb.Region(top.begin_shapes_rec(index)) if index is not None else kdb.Region()
        pairs = violations(region, wide_over, space)
        found.append((name, len(pairs), pairs[0] if pairs else None))
    return found
