Layout checks
=============

Every drawn cell must keep the matching promises that its YAML makes, and we
check them on the GDS that Magic writes, not on the Tcl that drew it and not by
simulation. ``make check`` reads each built GDS with klayout.db, extracts the
fingers, diffusion rows and tap loops with their nets, and holds them against
the cell's YAML. The composites are judged on their own GDS as well, against
the plan that twinpump/composite.py draws them from. ``make check`` prints one
line for each cell and invariant and exits non-zero when any line says FAIL.
``make test`` runs it after the pytest suite and the KLayout LVS.

How the layout is read
----------------------

A finger is one rectangle of Activ under GatPoly. Its gate net is the net of
the poly over it, and the nets on its two ends are those of the diffusion
just beyond its edges. Nets are joined from the diffusion and the poly up
through every metal that a cell uses and are named from the text labels on
them. A primitive labels its ports on Metal1 to Metal3, and a composite only
on Metal4, on the port's track. A finger belongs to the YAML device with the
same gate net and the same pair of diffusion nets. A finger that matches no
device is a dummy when its gate is on the dummy net, and a stray finger
otherwise. Each merged piece of Activ that holds fingers is one row. A piece
of Activ with no finger on it is a tap loop, which is meant to be a guard
ring.

The layers are taken from the kit's layer map
(libs.tech/klayout/tech/sg13g2.map). Those up to Metal3 are in twinpump/kit.py,
and the upper ones are kept in twinpump/invariants.py.

.. list-table::
   :header-rows: 1

   * - Layers
     - GDS layer/datatype
     - Read for
   * - Activ, GatPoly, Cont
     - 1/0, 5/0, 6/0
     - fingers, rows, tap loops, contacts
   * - pSD, NWell
     - 14/0, 31/0
     - the kind of a tap loop
   * - Metal1, Via1, Metal2, Via2, Metal3
     - 8/0, 19/0, 10/0, 29/0, 30/0
     - nets
   * - Via3, Metal4, Via4, Metal5, TopVia1, TopMetal1
     - 49/0, 50/0, 66/0, 67/0, 125/0, 126/0
     - nets of a composite (tracks, spines, capacitor pins)
   * - Metal1 to Metal4 text
     - 8/25, 10/25, 30/25, 50/25
     - net names

Magic also writes pin shapes under the labels (8/2, 10/2, 30/2, 50/2), the
rppd markers (SalBlock 28/0, HeatRes 52/0, PolyRes 128/0, EXTBlock 111/0) and
the MIM plate with its Vmim cuts (36/0, 129/0). None of them joins a net that
the checks need, because a capacitor's top plate reaches its track through
TopVia1 beside the MIM, so they are left out. A GDS with shapes on any other
layer fails all three layout lines, since a net could run on a layer that the
check does not see.

The invariants
--------------

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Invariant
     - Passes when
   * - centroid
     - For every matched group, the area-weighted centroid of each device's
       gate area lies less than one 5 nm grid step from the group's, in x and
       in y. Every group lies inside one guard ring (one array), no finger is
       stray, and in the SPICE netlist every set of devices of one model on
       the same gate and source net sits inside one declared group.
   * - dummies
     - Each row begins and ends with at least as many dummy fingers as the
       YAML gives, each with its gate and its outer diffusion on the dummy net.
       The innermost dummy's gate is on the ring's net or on the net of the
       diffusion that it shares with the row, as drawn, so that no dummy can
       conduct.
   * - guard_ring
     - Each tap loop is one closed loop of diffusion, carries one closed loop
       of Metal1, is of the ring kind that the YAML names (pSD and no NWell
       for ptap, NWell and no pSD for ntap), and has its tap and its metal on
       the ring net. Along every inner side, no stretch without a contact is
       wider than 0.680 um, twice the 0.340 um pitch at which Magic cuts the
       ring's contacts. Every finger lies inside a ring.
   * - shared_nets
     - Composites only. In the netlist flattened through every placed cell,
       each transistor of a matched group's model with its gate on the
       group's gate and a diffusion on its source is in that group or is
       declared in the YAML as a ratio device of it, and every declared ratio
       device shares the group's nets. A group may sit in a placed cell or
       beside the composite (mirror_n beside cp_bias). The line lists the
       ratio devices that it left out.
   * - wide_space
     - Every cell. No two metal lines, of which at least one is wider than
       0.30 um on Metal1 or 0.39 um on Metal2 to Metal5, stand closer than
       0.22 um (M1.e) or 0.24 um (Mn.e) over more than 1 um of parallel run
       (twinpump/widespace.py).
   * - repeatable
     - Two fresh builds of the YAML, under the Python hash seeds 1 and 2, give
       byte-identical SPICE and CDL netlists and Magic Tcl, and the netlists
       equal the ones in build/.

The ring code stops each side's contacts 0.4 um short of the inner corners, so
that the cut arrays of two sides never meet. A side's gaps are measured over
the length that the ring code fills, which is the inner edge less 0.4 um at
each end, and the gaps at the two ends of that length count as well. A side
with a single contact in the middle therefore fails, and a side that lost one
contact (0.520 um) still passes. A side shorter than 0.8 um cannot be judged
and fails.

"Less than one grid step" means that a device exactly 5 nm off fails. Drawn
shapes sit on the 5 nm grid, so a centroid can land half way between grid
points, and 2.5 nm still passes.

Composites
----------

A composite places several arrays and many tiles inside one ring per well
group, and its GDS labels nothing but its ports, so a finger cannot be told
apart by its nets as in a primitive. We tell it apart by where it stands. The
check draws the composite's plan again from the YAML (``composite.draw``) and
builds the list of fingers that the GDS must hold:

* A placed primitive stands in its own column. Its fingers are those of its
  own GDS (build/gds/mirror_p.gds for the instance sources in cp_branch), named
  by net as in the primitive's own check, and moved by the part's offset in
  the plan. The offset is the column's x and the part's y less the lower left
  corner of the primitive's rows as array.content draws them. The composite
  neither mirrors nor rotates a part, so the move is a plain shift.
* A tile's fingers are the channel rectangles of the tile in the plan, moved
  to its column and height. A tile draws its source on the left, so its
  fingers alternate source-drain and drain-source from the left. A stage's
  fingers take their device, gate and diffusion nets from the stage's plan
  (records.stage_plan), which is what tile.stage draws (doc/composites.rst).

A drawn finger is identified only where its box equals an expected box
exactly. A drawn finger at no expected box and an expected finger that is not
drawn both fail the centroid line. This is what catches a single finger moved
along its row. In cp_branch one of the 24 fingers of mirror_p's reference
moved by 10 nm moves that device's centroid by 0.4 nm and leaves it 0.2 nm off
the group's, far under the 5 nm limit, but its box no longer matches. The group centroids are then computed from the
composite's own drawn boxes with the same limit as in a primitive. A group
with a finger missing from its box is not judged, since the centroid of the
rest means nothing, and the line fails anyway.

Nets are named by the port labels first. An unlabelled net takes the one
composite net that the device fingers on it expect. In cp_branch, for example,
SP is no port, and the fingers of sources and steer_up name it, while the
tile drive_up_first_n names drive_up_T1. A net that two expected nets claim, an internal net that falls
into two pieces, and a port's net on a piece that no label reaches keep no
name, and every finger on them fails the centroid line. Dummies name nothing,
so that a dummy on a floating net cannot vouch for its own gate.

Each ring is matched to its well group by its outer box, which the plan gives.
Its net is named only by the port label that it reaches through the via stack
on its left side, Metal3 and its Metal4 track, so a ring whose strap is gone
sits on an unlabelled net and fails, even though the tap is drawn.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Line
     - Passes on a composite when
   * - centroid
     - Every drawn finger matches exactly one expected box, every expected
       finger is drawn, every device finger sits on its device's gate and
       diffusion nets, and every matched group of every placed primitive
       lies in one ring with each device less than 5 nm from the group's
       centroid. A composite with no placed group (cp_drive, and cp_bias,
       whose groups sit beside it) still gets this line, with its stray and
       missing fingers judged.
   * - dummies
     - Each row of each placed primitive begins and ends with the dummies that
       the primitive's own YAML asks for, on its dummy net as the composite
       names it (SP for steer_up in cp_branch), under the same rule against a
       dummy that can conduct. No row joins fingers of two parts, and no
       placed row is split. Tiles carry no dummies by design, and the line
       counts the placed rows and the tile rows that it saw.
   * - guard_ring
     - Every ring of the plan is drawn as one tap loop with the same outer
       box, closed in tap and Metal1, of its group's kind, with its tap and
       Metal1 on the port label of its group's net and the same 0.680 um
       contact-gap limit. Every finger lies inside a ring, and a finger of the
       plan inside the ring of its own group.

The plan is read from the YAML and the GDS from build/, and nothing is
rebuilt first, so a composite GDS older than its YAML or than the GDS of a
primitive it places fails. So does a missing or unreadable composite or
primitive GDS, a primitive GDS with a finger that its YAML does not name, a
plan that cannot be drawn, and a port without its label. Each fails all three
layout lines with one message that names the file or the cause.

Faults
------

Two faults planted in a copy of the project are run by ``signoff run`` and
must make ``make check`` fail.

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted as
     - Caught by
   * - abba_as_aabb
     - tests/faults/abba_as_aabb.patch writes mirror_n's first row as AABB
       over BAAB, and the copy is rebuilt with ``make``
     - ``mirror_n centroid: FAIL``
   * - ring_segment_cut
     - tests/faults/cut_ring.py cuts 1 um out of the bottom side of
       mirror_p's ring in the built GDS, through Activ, Cont, Metal1 and pSD
     - ``mirror_p guard_ring: FAIL``

With abba_as_aabb applied and the copy rebuilt, the check also fails
cp_branch's centroid line (sinks.leg 6380.0 nm off its group's centroid),
because the AABB rows are placed in cp_branch as drawn. The ring cut in
mirror_p's own GDS leaves cp_branch passing, since a placed primitive loses
its own ring.

The dummy rule is also applied when a cell is built, to the rows as planned
for drawing. A dummy net that is neither the ring's net nor the net of the
diffusion at each row end stops the build with one line that names the file,
the entry and the net. The dummy's outer diffusion sits on the dummy net and
its inner one on the row's end diffusion, so a dummy on any other net has
its gate and one diffusion on one net and its other diffusion on another. The
README's example mirror with ``dummy_net: OUT`` would otherwise be built with
20 um of diode-connected NMOS on OUT, and it would pass DRC and LVS, because
the LVS netlist holds the same devices.

Results
-------

``make check`` on the cells of this commit gives PASS on every line for
mirror_p, mirror_n, quad_p, quad_n, steer_p and steer_n. The worst centroid
offset is 0.0 nm in each, and every row ends in one dummy finger as the YAML
asks. The widest stretch without a contact on any ring side is 0.180 um in all
six, which is the spacing between neighbouring contacts. The two ends of
every side leave less than that. The dummies of steer_p and steer_n sit on the
pair's source (SP, SN), which is the net that each row ends on, and those of
the four mirrors on the ring's net.

The three composites pass every line as well. ``make check`` on this commit
prints these figures for them:

.. list-table::
   :header-rows: 1

   * - Cell
     - centroid
     - dummies
     - guard_ring
   * - cp_drive
     - no matched group placed; 32 fingers at exactly their boxes, all from
       the tile plans
     - no placed primitive; 8 tile rows
     - 2 rings (ptap on VSS, ntap on VDD), widest contact gap 0.180 um
   * - cp_bias
     - no matched group placed (mirror_n.sink and mirror_p.source sit beside
       it); 65 fingers at exactly their boxes, all from the tile plans
     - no placed primitive; 32 tile rows
     - 2 rings (ntap on VDD, ptap on VSS), widest contact gap 0.180 um
   * - cp_branch
     - worst offset 0.0 nm (sources.reference in source) over 4 matched
       groups placed; 186 fingers at exactly their boxes, 92 from the placed
       primitives' own GDS and 94 from the tile plans
     - fewest dummy fingers at a row end 1, as each YAML asks (VDD in
       sources, SP in steer_up, VSS in sinks, SN in steer_down), over 6
       placed rows; 22 tile rows
     - 7 rings (3 ntap on VDD, 3 ptap on VSS, 1 ntap on VHN), widest contact
       gap 0.180 um

Every finger of the composites sits on its device's nets, and every ring on
its port's label through its strap. shared_nets and repeatable pass for all
three. cp_bias leaves seven NMOS out of mirror_n's group and vlp_source out
of mirror_p's. ``signoff run`` catches both layout faults. The whole of
``make check`` takes about 6 s on two cores, of which reading the three
composites takes under 1 s.

wide_space stands in for part of signoff's drc. The kit's KLayout deck,
which signoff's drc runs, checks M2.e as a separation between all Metal2 and
its wide part, and that separation does not report two wide lines that face
each other. mirror_p and quad_p passed it with the 0.40 um bus of a gate strip
0.21 um from the first bus over the fingers, and with the top strip's bus of
one row 0.21 um from the bottom strip's bus of the next, over the whole row,
where Magic's full DRC style reports M2.e. The first run of wide_space found
one such space in mirror_p, five in quad_p and one in cp_branch (its
mirror_p). The rows now keep 0.24 um there (doc/mirrors.rst), which added
30 nm to the height of mirror_p and quad_p, and ``make check`` passes
wide_space on every cell. The gap in signoff's check stays on
signoff/pending as a tool row.

The first run of the check found steer_p and steer_n drawn interdigitated in
one row (ABAB), which leaves each switch 510 nm (one finger pitch) off the
pair's centroid, although the YAML names the pair as a matched group. Both
pairs are now drawn ABBA in one row, which keeps the row length and the shared
source.

Tests
-----

tests/test_widespace.py draws pairs of lines into a GDS: two 0.40 um lines
0.235 um apart fail and 0.240 um apart pass, two 0.39 um lines pass at
0.21 um, one wide line fails with the narrow one below or above it, a parallel
run of exactly 1.000 um passes and one of 1.005 um fails, Metal1 lines over
0.30 um fail at 0.215 um and pass at 0.220 um, and a missing, garbled or
foreign GDS fails. The built mirror_p, quad_p and cp_branch must pass.

tests/test_invariants.py builds small_mirror and explicit_aabb from
tests/cases through Magic and edits copies of their GDS. It holds each limit
from both sides: the diode's poly moved by 10 nm puts each device 5.0 nm off
(FAIL) and moved by 5 nm puts it 2.5 nm off (PASS). It also covers an AABB
row, a group drawn twice in two rings, a row that lost its first or its last
dummy, a YAML asking for more dummies or another dummy net, a ring cut by the
fault script, a ring on the wrong net, a missing or garbled GDS or netlist, a
netlist one byte off, and a device that shares its gate and source with a
group it is not in. The worst offset, the fewest dummies and the open loop
are each found whichever comes first.

The ring's contact gaps are held from both sides on copies of the built GDS.
The middle contact of the top side is taken out and the next one moved along
by 165 nm (a gap of 0.685 um, FAIL), by 160 nm (0.680 um, PASS) or by 155 nm
(0.675 um, PASS). A side stripped down to one contact and sides stripped of
every contact (left and right) fail. With one gap on the top side and a
narrower one on the bottom, and the other way round, the wider is reported,
and the same holds over two rings. The test also reads the drawn ring and
requires its contacts to sit at exactly the 0.340 um pitch that the limit
assumes.

A dummy that can conduct is drawn from a small_mirror record changed after
loading, since the build refuses it, and fails the dummies check, while the
same record on the ring's net passes. The build rule is held in
tests/test_records.py. tests/cases/dummy_on_drain.yaml (the README mirror with
``dummy_net: OUT``) and tests/cases/three_finger_pullup.yaml (NMOS pull-ups of
three fingers whose source VHN is their high side, with their dummies on VHN)
must both stop the build. The second is stopped by the dummy rule, since each
row ends on the pull-up's drain GU. With its dummies on the ring's net the
same cell is stopped by the rule that a row ends on a source. A steering pair
with its dummies on its source and one with its dummies on the ring's net
both build, and so do cascode stacks of two and three units with their
dummies on the ring's net. A stack whose dummies sit on its top net or its
gate stops the build.

For the composites the tests build small_composite (small_mirror, an NMOS
tile and a capacitor in one ptap ring) and floorplan_rows (small_mirror over a
row with a PMOS and an NMOS, three rings and Metal5 spines) through Magic.
Both pass every line. On copies of their GDS:

* a matched finger moved along its row by 5 nm or 10 nm fails the centroid
  line as stray and missing, and so does a finger of mirror_p moved by 10 nm
  in a copy of the built cp_branch, where the test first computes that the
  move would shift the group's centroids by less than 5 nm;
* the primitive's own GDS shifted by 5 nm fails, so the plan's offsets are
  held against the built GDS and not only against the plan;
* the diode moved by 10 nm in both the primitive's and the composite's GDS
  puts each device 5.0 nm off (FAIL), and by 5 nm 2.5 nm off (PASS);
* a placed row without its first or its last dummy fails the dummies line;
* a ring cut by tests/faults/cut_ring.py fails, and each of the three rings
  of floorplan_rows with its strap removed (Via1, Metal2, Via2, Metal3 and
  Via3 on its left side) fails with its tap and Metal1 on an unlabelled net;
* a composite ring gap of 0.685 um fails and one of 0.680 um passes;
* a missing or garbled composite or primitive GDS, a shape on an unknown
  layer in either, and a port whose label is gone fail all three lines.

Records drawn in the test hold the picks in both orders: the worst offset over
two placed groups, the fewest dummies over two placed rows and the widest gap
over two rings, each once passing and once failing. The same records fail a
finger inside another group's ring, a finger whose gate or diffusion is on a
net that joins two expected nets, on one of two pieces of an internal net, on
a piece of a port that no label reaches or on the wrong port, and a dummy
whose gate is on a net that only the dummy names.

Limits of the checks
--------------------

The contact gap is measured along each side, in the band of tap that holds the
side's contacts, and the corner squares are not judged. The check does not ask
for Metal1 over each contact, only that the Metal1 loop is closed and on the
ring net. If the ratio key is deleted from cp_bias, its shared_nets line
passes with no group, because nothing else names the groups beside it; a test
on the real cp_bias declaration holds it.

On a composite the plan is drawn by the same code that drew the GDS, so a
placement that the plan itself gets wrong (two parts too close, a ring in the
wrong place) is not caught here. signoff's drc and lvs and the kit's KLayout
LVS are the checks on that. The capacitors and the rppd resistors are no
fingers and are not identified, and the MIM plates are not read. Bulk nets are
not compared, since a tile has no body contact of its own and its ring is its
body tie. Two separate pieces that carry the same port label both take the
port's name, so an open between two labels of one port would not be seen, but
the composites label each port once.
