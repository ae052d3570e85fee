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
     - 64.36 x 11.36
     - 731.1
     - 612.5
     - 336.0
     - 28.0
     - 0.460
   * - mirror_n
     - 65.74 x 10.64
     - 699.5
     - 619.6
     - 360.0
     - 90.0
     - 0.515
   * - quad_p
     - 56.24 x 13.46
     - 757.0
     - 648.0
     - 354.9
     - 23.7
     - 0.469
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
   * - cp_drive
     - 14.82 x 8.98
     - 133.1
     - 86.1
     - 5.0
     - 0.0
     - 0.038
   * - cp_branch
     - 100.21 x 24.44
     - 2449.1
     - 1768.9
     - 719.1
     - 119.1
     - 0.294
   * - cp_bias
     - 97.31 x 21.68
     - 2109.7
     - 1893.1
     - 728.1
     - 0.0
     - 0.345

For a composite, inside the ring is the sum of the holes of its rings (one a
well group, doc/composites.rst), its device gate is W x L over every device of
the flattened netlist, and its dummy gate is that of the arrays that it places.
``make area`` stops unless the gate area drawn in the composite's GDS, less
those dummies, is the device gate within 0.1 %.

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

Composites by part
------------------

``make area`` also splits each composite by part. A part counts as its
column's width times its own height, since a column of tiles is as wide as its
widest tile or its straps. What is left of the box is rings, the space between
columns and groups, and the Metal4 tracks above the tallest column. The MIM
capacitors of cp_bias lie over the cell and cost no area of their own.

.. list-table::
   :header-rows: 1

   * - Part
     - cp_branch (um2)
     - cp_bias (um2)
   * - Arrays (mirror_p and mirror_n with their dummies)
     - 1159.3
     -
   * - Steering pairs and the replica switches
     - 46.9
     -
   * - Drives and gate buffers
     - 132.1
     -
   * - Bias core (IREF diode and filter, the VBP amplifier, the PMOS feed)
     -
     - 377.0
   * - Rail buffers (VLP and VHN levels and amplifiers, the two rppd)
     -
     - 698.3
   * - Decoupling (vbn_decap, vlp_decap, vhn_decap)
     -
     - 509.2
   * - Rings, spacing and routing
     - 1110.9
     - 525.1
   * - Total
     - 2449.1
     - 2109.7
   * - MIM over the cell (three capacitor boxes, plates and tabs)
     -
     - 1087.6

cp_branch is floorplanned in two rows (doc/composites.rst), which keeps the
UP and DN paths apart but costs area: with the columns in one row it measured
2200.4 um2, of which 690.1 um2 was rings, spacing and routing. The two rows
need seven rings instead of three, and the drive sections are shorter than the
arrays beside them. cp_bias is large for another reason: its long-channel
devices hold 728 um2 of gate, and the three MOS decoupling devices alone hold
380 um2 of it.

The drives and gate buffers of a branch hold 16.52 um2 of gate in 132.1 um2,
a density of 0.125. Their devices are 0.13 um long, so each finger takes
0.38 um of contacted diffusion beside it, and the density is won in the
height of the tiles and in the columns. The devices of one stage share their
diffusion (Stages, doc/composites.rst): the four PMOS of the UP gate buffer
stand in one row of four fingers of 2.6 um, and each output inverter of
cp_drive shares its row with a latch device. The floorplan of cp_drive gives
its columns, so that tiles whose nets overlap stand together, since every net
of a column takes a 0.48 um strap pitch across it. The part figure counts a
tile at its column's width, so the straps cost area only where a tile is
narrower than its column. Each size that was tried is in doc/branch.rst
(Sizing the drive). The first draw of today's devices as stages of two,
stacked by the old rule that fills each column to the height of the arrays,
came to 202.1 um2 (0.084), because its columns held up to ten nets.
Standalone, cp_drive holds only 0.038 of its box as gate, since its two rings
and the tracks above them weigh more than its tiles, which inside cp_branch
share the rings of the buffers.

cp_quad budget
--------------

The budget of the architecture (twinpump architecture, Fifth review round), with
each line filled from a drawn cell. The two arrays are taken inside their
rings, since cp_quad has one ring per well group and the rings line holds it.
The pairs, drive and bias lines come from the parts of cp_branch and cp_bias
above, which are drawn the way cp_quad will be drawn. Only the CMFB and the
rings line are still estimates.

.. list-table::
   :header-rows: 1

   * - Part
     - Budget (um2)
     - Now (um2)
     - Source
   * - PMOS array: four sources with trims and the VBP reference, dummies
     - 646
     - 648
     - drawn, quad_p inside its ring
   * - NMOS array: four sinks and the replica leg, dummies
     - 549
     - 549
     - drawn, quad_n inside its ring
   * - Eight steering pairs and the replica switches
     - 200
     - 188
     - drawn, four times the pairs and replica switches of cp_branch, which
       counts the replica switches four times where cp_quad has them once
   * - Eight drive stages with their gate buffers
     - 550
     - 528
     - drawn, four times the drives and gate buffers of cp_branch (132.1 um2)
   * - cp_bias without decoupling
     - 350
     - 1075
     - drawn, the bias core and rail buffers of cp_bias
   * - Decoupling on VLP, VHN and VBN that does not fit as MIM above
     - 100
     - 509
     - drawn, the three MOS decoupling devices of cp_bias
   * - cp_cmfb, its capacitors as MIM above
     - 150
     - 150
     - estimate: the budget's line, as cp_cmfb is not built
   * - Rings, well spacing and routing
     - 400
     - 400
     - estimate: the budget's line; in cp_branch and cp_bias this share is
       1111 and 525 um2
   * - Total
     - 2945
     - 4047
     - 3497 drawn, 550 estimated

The drive line is met by a drawn figure: four branches' drives and gate
buffers come to 528 um2 against 550 um2, where they came to 1113 um2 before
the stages. The drawn parts put the pump at about 4047 um2 against the
3000 um2 of pump_area, and the row stays on signoff/pending. cp_bias (1584
against 450 um2 with its decoupling) is where it is lost now. Its
long-channel devices themselves are large, and the MOS decoupling (380 um2 of
gate) can move to MIM over the arrays once the capacitors of cp_quad are
placed. The rings line is the other risk, since cp_branch alone spends
1111 um2 on rings, spacing and tracks against the 400 of the whole pump. No
sigma, headroom or charge row is given up for the area.

The MIM of cp_bias comes to 1088 um2 of capacitor boxes (the VBP capacitor of
100 um2 and the two rail capacitors of 400 um2, with their plates and tabs),
which fits over cp_bias's own 2110 um2. In cp_quad it must share the area above
the arrays with the MIM of cp_cmfb.
