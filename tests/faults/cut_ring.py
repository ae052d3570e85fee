#!/usr/bin/env python3
# Deliberate test bug: cuts a 1 um segment out of the bottom side of the guard ring in a built GDS,
# so that the ring check of make check must report the ring open.
import sys

import klayout.db as kdb

CUT = ((1, 0), (6, 0), (8, 0), (14, 0))    # Activ, Cont, Metal1, pSD
GAP = 1000

path = sys.argv[1]
layout = kdb.Layout()
layout.read(path)
top = layout.top_cell()
top.flatten(True)

activ = kdb.Region(top.shapes(layout.layer(1, 0))).merged()
ring = next(polygon for polygon in activ.each() if polygon.holes() == 1)
inner = kdb.Polygon(list(ring.each_point_hole(0))).bbox()
outer = ring.bbox()
middle = (outer.left + outer.right) // 2
cut = kdb.Region(kdb.Box(middle - GAP // 2, outer.bottom - GAP, middle + GAP // 2, inner.bottom))

for layer in CUT:
    shapes = top.shapes(layout.layer(*layer))
    kept = kdb.Region(shapes) - cut
    shapes.clear()
    shapes.insert(kept)
layout.write(path)
