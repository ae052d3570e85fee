Pump branch and bias
====================

cp_branch is one UP/DN branch of the pump, and cp_bias sets its gate levels.
Both exist as netlists rendered from cells/cp_branch.yaml and cells/cp_bias.yaml.
Their layout is not drawn yet, so every figure below is from the schematic.

The branch
----------

The source (mirror_p) and the sink (mirror_n) never switch off. A PMOS
steering pair (steer_p) sends the source current to OUT while UP is high and to
OUTB otherwise, and an NMOS pair (steer_n) draws the sink current from OUT while
DN is high and from OUTB otherwise. With UP and DN low, OUTB takes the source
current and gives up the sink current, so no net current flows.

The branch carries its own replica leg. The reference device of mirror_p feeds
a replica of the on PMOS switch into the node MID, and a replica of the on NMOS
switch takes MID into the leg device of mirror_n. cp_bias holds MID at VCM by
moving VBP, so at the common mode the source matches the leg, and the leg
matches the sink because both sit on VBN at the same drain voltage. The UP/DN
mismatch is then set by two matched pairs (reference against source, leg
against sink), and the VBN diode in cp_bias drops out of it.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - OUT, OUTB
     - inout
     - outputs, 0.35 to 0.85 V; OUTB takes the current while UP and DN are low
   * - UP, DN
     - input
     - full swing, 0 to VDD
   * - VBP, VTP
     - input
     - source gate and trim gate (VTP is tied to VBP except in the trim search)
   * - VBN
     - input
     - sink and leg gate
   * - VLP, VHN
     - input
     - low level of the PMOS pair gates and high level of the NMOS pair gates
   * - MID
     - output
     - middle node of the replica leg, held at VCM by cp_bias
   * - VDD, VSS
     - supply
     - 1.2 V and ground

Both phases of UP come from one cp_drive cell, and both phases of DN from an
identical one. cp_drive makes T (in phase) and C (inverted) through two
inverter chains whose intermediate and output nodes are tied by weak
cross-coupled latches, so T and C cross at half supply within a few ps. Gate
buffers then take T and C to the pairs. The PMOS pair gates swing between VDD
and VLP and the NMOS pair gates between VSS and VHN, through transmission gates
to the rail so that the full level is reached at every corner. The buffer is
strong towards the level that turns a switch on and weak towards the one that
turns it off, so each pair makes before it breaks. The PMOS of the NMOS-side
buffer sits in its own well on VHN, because with its body on VDD it could not
pull GD up to VHN in time at ss_cold.

The bias
--------

IREF (25 uA into the pin) feeds an NMOS diode of 14.4/6 um, which is filtered
onto VBN by a long NMOS in triode and 100 um2 of MOS capacitance. The diode is a
little under half the sink's 30/6 um because it sits at its own gate voltage
while the sink sits near 0.3 V, and this puts the pump current within 1 uA of
50 uA at tt.

A single-stage amplifier (NMOS pair at 10/1 um, 5 uA tail from VBN) compares MID
with VCM and drives VBP. MID goes to the non-inverting side, so a high MID
raises VBP and cuts the source. The loop is Miller compensated by a 10 x 10 um
cap_cmim from VBP to MID, and VBP carries no other capacitor.

VLP comes from a stack of a tenth of a source on VBP, pushed just into triode
by a sink of four fifths of its current, over a diode-connected PMOS at about
ten times the switch's current density. VHN comes from the mirror image, at four
times the NMOS switch's density. The levels follow the corners (VLP from 0.26 V
at the slow corners to 0.68 V at the fast ones), so the source keeps 0.19 to
0.27 V across it at OUT = 0.6 V.

The pair gates cannot take their levels straight from the stacks. Every edge
that pulls a PMOS pair gate down to VLP dumps its gate charge into VLP, about
0.1 mA on average at one pulse a period, and a stack of 4 uA lets VLP float up
until the pair no longer switches. An earlier draft did just that: with 40 um
switches and VLP from the stack alone, an UP pulse moved no charge at all in
branch_charge. Each rail is therefore a buffer. A five-transistor amplifier
(1 uA tail) compares the rail with its stack and drives a wide pass device (an
NMOS sink on VLP, a PMOS source on VHN) that carries 15 uA at rest and as much
as the edges need, with a 10 x 10 um cap_cmim from its gate to the rail and
2.1 pF of MOS capacitance on the rail. The rails sit within 7 mV of their
stacks at every corner.

cp_bias draws 49 to 57 uA from VDD besides IREF and the replica leg, of which
30 uA is the two rail buffers at rest. These operating points were read with a
scratch bench (cp_branch and cp_bias, OUT = OUTB = 0.6 V, UP and DN low) at the
seven corners through ``signoff sim --schematic`` on the cells of this commit.
The bench is not committed.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Cell
     - Size
     - Gate area
   * - VBP reference
     - mirror_p
     - sg13_lv_pmos 84/2 um, 24 fingers of 3.5 um
     - 168 um2
   * - source and trim
     - mirror_p
     - 70/2 um on VBP and 14/2 um on VTP
     - 168 um2
   * - replica leg
     - mirror_n
     - sg13_lv_nmos 30/6 um, 8 fingers of 3.75 um
     - 180 um2
   * - sink
     - mirror_n
     - 30/6 um
     - 180 um2
   * - PMOS pair, each side
     - steer_p
     - 20/0.13 um, 4 fingers
     - 2.6 um2
   * - NMOS pair, each side
     - steer_n
     - 20/0.13 um, 4 fingers
     - 2.6 um2
   * - replica switches
     - cp_branch
     - 20/0.13 um each
     - 5.2 um2
   * - drives and gate buffers
     - cp_branch
     - two cp_drive (8.2 um2 each) and twelve buffer devices
     - 41.6 um2 with the replicas
   * - bias
     - cp_bias
     - 691 um2 of gate, of which 380 um2 is MOS decoupling on VBN, VLP and VHN
     - 691 um2

The steering switches went through three sizes. At 40/0.2 um the DC rows held
at every corner (0.80 % at ss_hot), but each gate edge dumped about 40 fC into
the rails, and a single UP pulse read 5.7 fC against 10 fC. At 10/0.2 um the
charge was right but the switch dropped too much at OUT = 0.85 V, and ss_hot
read 2.2 %. 20/0.13 um has about the gate charge of the 10/0.2 um switch and a
third of its on-resistance.

Area
----

The drawn areas and gate densities of the arrays and pairs are kept in
doc/area.rst, with the cp_quad budget line by line. With dense rows mirror_p
measures 729.2 um2 and mirror_n 699.5 um2, against 1234.8 and 1165.4 um2 when
the buses ran beside the fingers. cp_branch has no area row, so its arrays keep
their sizes and their sigma (below). The pump's area is set by cp_quad, whose
shared arrays quad_p and quad_n are drawn at smaller units (doc/mirrors.rst).

Runs
----

Unless named otherwise, the figures come from ``make test`` on the tree of this
commit, which runs ``signoff run signoff/twinpump.toml`` with signoff 1.6c and
ngspice-45 on the schematics of cp_branch and cp_bias.

branch_dc
~~~~~~~~~

OUT is forced to v and OUTB to 1.2 V - v. mismatch_pct is taken with the trim
gate tied to VBP, so a ratio error between source and sink shows in it
(case C1 of the design review). The nulled figure repeats the measurement after
a trim search has brought the idle differential current to zero at that v. It
shows the slope of each side and is printed, not gated. Currents in uA,
mismatch in %.

=========  ==================  ==================  ===========  ========  ============  ===============
Corner     UP/DN at 0.35 V     UP/DN at 0.85 V     mismatch     nulled    single-ended  pump current
=========  ==================  ==================  ===========  ========  ============  ===============
tt         50.25 / 50.20       50.25 / 50.20       0.11         1.03      1.13          50.20 to 50.30
ss_cold    49.08 / 49.22       49.08 / 49.22       0.29         1.33      1.59          49.08 to 49.27
ss_hot     49.50 / 49.90       49.50 / 49.90       0.82         3.28      3.95          49.50 to 50.22
ff_cold    50.18 / 50.17       50.18 / 50.17       0.02         0.92      0.94          50.17 to 50.21
ff_hot     51.15 / 50.90       51.15 / 50.90       0.50         1.35      1.85          50.90 to 51.17
sf         50.16 / 50.12       50.16 / 50.12       0.07         1.03      1.10          50.12 to 50.21
fs         50.31 / 50.25       50.31 / 50.25       0.13         1.03      1.16          50.25 to 50.36
=========  ==================  ==================  ===========  ========  ============  ===============

The first sizing runs of the design review (ss_hot and ff_cold with OUT at
0.35 and 0.85 V) are the ss_hot and ff_cold lines. ss_hot is the limit, where
the source loses 1.4 % at the ends of the range as the switch leaves
saturation. The figures are symmetric in v because the differential current
averages OUT and OUTB. The single-ended figure, for the stretch row
branch_mismatch_single, misses 1.5 % at ss_hot, ss_cold and ff_hot. ngspice
needs source stepping for most operating points of this bench, and one point
of the trim search at ss_cold needed its transient fallback. signoff notes this.
The printed points are smooth in v and agree between corners, so no node was
left floating that we could see.

branch_mc
~~~~~~~~~

The signed mismatch at OUT = OUTB = 0.6 V with the trim gate on VBP, 40 samples
at each corner in ``make test``:

=========  ======  ======
Corner     mean    sigma
=========  ======  ======
tt         -0.11   0.54
ss_cold    -0.12   0.63
ss_hot     -0.05   0.43
ff_cold    -0.14   0.65
ff_hot     -0.08   0.44
sf         -0.11   0.54
fs         -0.10   0.54
=========  ======  ======

``make mc`` (``signoff sim signoff/twinpump.toml branch_mc --schematic
--samples 300`` at ss_cold and ff_cold, run on the cells of this commit) gave a
sigma of 0.48 % (mean 0.02 %) at ss_cold and 0.49 % (mean 0.03 %) at ff_cold,
against the aim of 0.8 %. The first 40 of those 300 samples are the 40 of
``make test``, because sample n always runs with seed n. They happen to hold
one sample at -2.0 %, which is why the 40-sample sigma reads higher.

branch_charge
~~~~~~~~~~~~~

Identical 200 ps UP and DN pulses, one a period of 1.667 ns, outputs held at
0.6 V, charge into OUT over the eighth period. The UP-only and DN-only lines
come from the same deck with one of the pulses held low, run through
``signoff sim --schematic`` with ``--at dn_pulse=0`` and a scratch copy with
the UP pulse held low.

=========  ==========  =======  =======
Corner     both (fC)   UP only  DN only
=========  ==========  =======  =======
tt         0.69        9.09     -8.00
ss_cold    0.99        8.21     -6.85
ss_hot     0.85        8.00     -6.63
ff_cold    0.11        9.52     -9.17
ff_hot     0.07        9.16     -8.67
sf         0.60        9.13     -8.13
fs         0.53        9.02     -8.09
=========  ==========  =======  =======

The row holds at every corner. The period before the last differs by up to
0.15 fC, so the run is close to but not quite at its steady state.

A single pulse does not deliver its full 50 uA x 200 ps = 10 fC. The pump
current is 50.3 uA at tt, so about 0.9 fC of the UP pulse and 2 fC of the DN
pulse are lost at tt, and more at the slow corners. We traced the UP loss in a
single-pulse run at tt. With 1 nF on each rail it still reads 8.9 fC, so the
rail droop costs only a quarter of it. The rest is charge that SP stores while
both switches conduct weakly at the crossings, and that leaves into OUTB once
the pulse is over. The balanced row is met because the losses of UP and DN
largely cancel, but a pump that is driven by UP alone has about 10 % less gain
at tt and up to 18 % less at ss_hot than I x t predicts. quad_gain will measure
this for cp_quad.

The hand anchor is tests/test_branch_charge.py. It runs the UP-only case at tt
and requires 10 fC with the sign of UP within 10 %. It reads 9.09 fC.

Drive width (R7)
~~~~~~~~~~~~~~~~

benches/drive_width.sp applies one 200 ps pulse to UP and DN together and
times each pair from crossing to crossing of its two gates, and each cp_drive
from its output at half supply. It has no row, so ``signoff run`` skips it, and
it was run with ``signoff sim signoff/twinpump.toml drive_width --schematic``
on the cells of this commit.

=========  ========  ========  ===========  ===========  ===============
Corner     UP (ps)   DN (ps)   difference   as charge    stages (ps)
=========  ========  ========  ===========  ===========  ===============
tt         198.5     206.7     -8.2         -0.41 fC     1.8
ss_cold    196.7     207.8     -11.0        -0.55 fC     2.3
ss_hot     193.4     203.1     -9.8         -0.49 fC     4.1
ff_cold    196.9     203.8     -7.0         -0.35 fC     0.8
ff_hot     194.9     202.9     -8.1         -0.40 fC     0.7
sf         193.7     202.9     -9.2         -0.46 fC     2.0
fs         203.1     209.9     -6.8         -0.34 fC     1.7
=========  ========  ========  ===========  ===========  ===============

The two identical stages agree within 4.1 ps. The pairs differ by 7 to 11 ps,
which is over the 0.5 fC a phase budget at ss_cold. The crossing width does not
predict the charge, though. By crossing the DN side is wider, yet the DN pulse
delivers less charge than the UP pulse at every corner (table above), so the
crossing of the gates is not where the NMOS pair hands its current over.
branch_charge is the figure that counts, and it holds. The difference stays on
the pending list under R7.

Not run
-------

- Any bench on an extracted netlist, because cp_branch and cp_bias are not laid
  out.
- The crossing corners, and supplies other than each corner's own.
- The VBP loop's phase margin (quad_biasloop) and start-up from VBP at either
  rail. The branch benches start from an operating point.
- Rail droop with four phases at 600 MHz, which needs cp_quad.
- The single-pulse charge loss at corners other than tt.
