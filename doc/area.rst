Area
====

The pump must fit in 3000 um2, so we keep the drawn area and the gate density
of every laid-out cell here and replace the estimates of the cp_quad budget
with drawn figures as each part is drawn. Gate density is the gate area of
the devices, without dummies, over the cell's bounding box, guard ring
included.

Drawn cells
-----------

From ``make area`` on the cells of this commit. The areas equal the
CELL.area_um2 figures of the LVS check in ``signoff run``. ``make area`` stops
unless the drawn gate area of the devices equals the sum of W x L over the
cell's netlist within 0.1 % (tests/test_area.py holds this on the built cells
and just past the tolerance). Inside the ring is the box of the ring's hole,
which a shared ring in cp_quad would hold.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Inside the ring (um2)
     - Device gate (um2)
     - Dummy gate (um2)
     - Gate density
   * - mirror_p
     - 64.36 x 11.33
     - 729.2
     - 610.7
     - 336.0
     - 28.0
     - 0.461
   * - mirror_n
     - 65.74 x 10.64
     - 699.5
     - 619.6
     - 360.0
     - 90.0
     - 0.515
   * - quad_p
     - 56.24 x 13.43
     - 755.3
     - 646.4
     - 354.9
     - 23.7
     - 0.470
   * - quad_n
     - 50.18 x 12.24
     - 614.2
     - 549.2
     - 331.2
     - 66.2
     - 0.539
   * - steer_p
     - 7.58 x 5.21
     - 39.5
     - 21.6
     - 2.2
     - 0.5
     - 0.055
   * - steer_n
     - 7.04 x 4.67
     - 32.9
     - 21.6
     - 2.2
     - 0.5
     - 0.066

The rows are dense (doc/mirrors.rst), with their buses over the fingers. Before
that, the same mirror_p measured 1234.8 um2 (0.272) and mirror_n 1165.4 um2
(0.309). mirror_n and quad_n hold more than half of their area as gate.

mirror_p and quad_p stay under 0.5, and 0.47 is the best that quad_p reaches
with these devices. Each 1.3 um gate of quad_p is followed by 0.38 um of
contacted diffusion, so the fingers fill at most 77 % of a row's length, and
each row carries two gate strips of 0.5 um, because the trims sit on VTP and
the six drain buses leave no room over the 4.55 um fingers for a seventh. Wider
fingers would halve the finger count and leave each phase one trim finger,
which cannot sit at the array's centre. mirror_p has the same two strips and
2 um gates with 0.38 um between them.

The steering pairs are small devices inside a ring of their own, so most of
their area is ring and clearance. Inside cp_quad they will share the ring of
their well. With the 20/0.13 um switches of the previous commit they measured
61.5 um2 (steer_p) and 53.3 um2 (steer_n), 38.9 um2 inside the ring; the
switches are 8.4/0.13 um now, for pulse width (doc/branch.rst).

cp_quad budget
--------------

The budget of the architecture (twinpump architecture, Third review round), with
each line filled by a drawn or an estimated figure. The two arrays are drawn
and taken inside their rings, since cp_quad has one ring per well group and the
rings line holds it. Every other line is an estimate.

.. list-table::
   :header-rows: 1

   * - Part
     - Budget (um2)
     - Now (um2)
     - Source
   * - PMOS array: four sources with trims and the VBP reference, dummies
     - 550
     - 646
     - drawn, quad_p inside its ring
   * - NMOS array: four sinks and the replica leg, dummies
     - 550
     - 549
     - drawn, quad_n inside its ring
   * - Eight steering pairs and the replica switches
     - 300
     - 194
     - estimate: nine pairs' worth (eight pairs, and the two replica switches
       as one more) at the 21.6 um2 that steer_p and steer_n hold inside their
       rings
   * - Eight drive stages with their gate buffers
     - 400
     - 400
     - estimate: the budget's line, which assumes the drives sized against the
       pulse rows; today's netlists, with the drive rebuilt for pulse width,
       would draw about 640 um2 (R16)
   * - cp_bias without decoupling
     - 300
     - 300
     - estimate: the budget's line
   * - Decoupling on VLP, VHN and VBN that does not fit as MIM above
     - 100
     - 100
     - estimate: the budget's line
   * - cp_cmfb, its capacitors as MIM above
     - 150
     - 150
     - estimate: the budget's line
   * - Rings, well spacing and routing
     - 400
     - 400
     - estimate: the budget's line
   * - Total
     - 2750
     - 2739
     - 1195 drawn, 1544 estimated

With today's drives in place of the 400 um2 line the estimate is about 2980
um2. The drive line scales the 730 um2 that R16 counted for 1121 um of gate
width to the 988 um that four branches carry now (two cp_drive of 81.25 um and
84.5 um of gate buffers a branch). With the switches and drives of 2096efe the
same sums gave 2895 and 3225 um2. The estimate is under 3000 um2 by less than
the error of its estimated lines, so the row pump_area stays on signoff/pending
until cp_quad is drawn.

The operating-point mend of cp_bias (doc/branch.rst) made both rail
amplifiers four times larger, which adds 36.6 um2 of gate (48.8 against
12.2 um2) and two rppd of 0.5/11.5 um. These fit in the 300 um2 estimate of
the cp_bias line, which is not drawn yet. The MIM of cp_bias grew from 300 to
900 um2 (the VBP capacitor of 100 um2 and the two rail capacitors of 400 um2).
That is more than the cell's own footprint, so in cp_quad the rail capacitors
must sit above the arrays, beside the MIM of cp_cmfb and of the decoupling.
