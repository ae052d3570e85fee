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
   * - guard_ring
     - Each tap loop is one closed loop of diffusion, carries one closed loop
       of Metal1, has a contact along every inner side, is of the ring kind
       that the YAML names (pSD and no NWell for ptap, NWell and no pSD for
       ntap), and has its tap and its metal on the ring net. Every finger lies
       inside a ring.
   * - repeatable
     - Two fresh builds of the YAML, under the Python hash seeds 1 and 2, give
       byte-identical SPICE and CDL netlists and Magic Tcl, and the netlists
       equal the ones in build/.

"Less than one grid step" means that a device exactly 5 nm off fails. Drawn
shapes sit on the 5 nm grid, so a centroid can land half way between grid
points, and 2.5 nm still passes. A composite that has no layout yet gets N/A
for the three layout invariants and is still rebuilt for the fourth.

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

Results
-------

``make check`` on the cells of this commit gives PASS on every line for
mirror_p, mirror_n, steer_p and steer_n. The worst centroid offset is 0.0 nm
in each, and every row ends in one dummy finger as the YAML asks. cp_drive,
cp_branch and cp_bias have netlists only, so they get N/A for the layout
invariants and PASS for repeatable. ``signoff run`` catches both faults.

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
fault script, a ring side stripped of its contacts (left and right), a ring on
the wrong net, a missing or garbled GDS or netlist, a netlist one byte off,
and a device that shares its gate and source with a group it is not in. The
worst offset, the fewest dummies and the open loop are each found whichever
comes first.

Limits of the checks
--------------------

An array is told apart by the ring around it. Once a composite places several
arrays inside one ring per well group, the check will see them as one array
until the composite's own arrays are told apart, for example by their Magic
subcells. A ring side passes with a single contact on it, so the check does
not judge how well a ring is strapped. The netlist cross-check reads only the
primitives' flat netlists, and ratio devices of the composites are not
declared yet.
