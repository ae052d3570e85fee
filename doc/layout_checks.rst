Layout checks
=============

Every drawn cell must keep the matching promises that its YAML makes, and we
check them on the GDS that Magic writes, not on the Tcl that drew it and not by
simulation. ``make check`` reads each built GDS with klayout.db, extracts the
fingers, diffusion rows and tap loops with their nets, and holds them against
the cell's YAML. It prints one line for each cell and invariant and exits
non-zero when any line says FAIL. ``make test`` runs it after the pytest suite
and the KLayout LVS.

How the layout is read
----------------------

A finger is one rectangle of Activ under GatPoly. Its gate net is the net of
the poly over it, and the nets on its two ends are those of the diffusion
just beyond its edges. Nets are joined through Cont, Metal1, Via1, Metal2,
Via2 and Metal3 and named from the labels on Metal1 to Metal3, so every net
that the checks need must be a labelled port. A finger belongs to the YAML
device with the same gate net and the same pair of diffusion nets. A finger
that matches no device is a dummy when its gate is on the dummy net, and a
stray finger otherwise. Each merged piece of Activ that holds fingers is one
row. A piece of Activ with no finger on it is a tap loop, which is meant to
be a guard ring.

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
points, and 2.5 nm still passes. A composite gets N/A for the three layout
invariants, because they read the primitives as each is drawn alone, and the
composite places them unchanged apart from their rings (doc/composites.rst).
It is rebuilt for the fourth, and its netlist gets a fifth line, shared_nets.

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
the four mirrors on the ring's net. cp_drive, cp_branch and cp_bias get N/A
for the layout invariants and PASS for shared_nets and repeatable. cp_bias
leaves seven NMOS out of mirror_n's group and vlp_source out of mirror_p's.
``signoff run`` catches both layout faults.

The first run of the check found steer_p and steer_n drawn interdigitated in
one row (ABAB), which leaves each switch 510 nm (one finger pitch) off the
pair's centroid, although the YAML names the pair as a matched group. Both
pairs are now drawn ABBA in one row, which keeps the row length and the shared
source.

Tests
-----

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

Limits of the checks
--------------------

An array is told apart by the ring around it. A composite places several
arrays inside one ring per well group, so the check would see them as one
array, and its GDS is not read by the layout invariants yet. The composite's
rings, and the centroids of the arrays where they stand in it, are therefore
not checked by ``make check``; signoff's drc and lvs and the kit's KLayout LVS
are the checks on the drawn composites. The contact gap is measured along each side, in the band of tap
that holds the side's contacts, and the corner squares are not judged. The
check does not ask for Metal1 over each contact, only that the Metal1 loop is
closed and on the ring net. If the ratio key is deleted from cp_bias, its
shared_nets line passes with no group, because nothing else names the groups
beside it; a test on the real cp_bias declaration holds it.
