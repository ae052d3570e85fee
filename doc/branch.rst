Pump branch and bias
====================

cp_branch is one UP/DN branch of the pump, and cp_bias sets its gate levels.
Both are rendered from cells/cp_branch.yaml and cells/cp_bias.yaml, as
netlists and as layouts (doc/composites.rst). The figures under Runs are from
the schematic, and After extraction sets them beside the extracted ones.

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
identical one. cp_drive makes T (in phase) and C (inverted). T goes through two
inverters. C goes through an always-on pass gate and one inverter, so both
paths have one stage before their output inverters, and a weak cross-coupled
latch between T and C pulls their crossing to half supply. The output
inverters are skewed: T rises through 6.75 um of PMOS and falls through
2.7 um of NMOS, and C falls through 5.4 um of NMOS and rises through 5.4 um of
PMOS. A pair therefore enters its on state early and leaves it late, which
makes up for the delay that the extracted wiring adds to the on edge (Sizing
the drive, below). Gate buffers then take T and C to the pairs. The PMOS pair
gates swing between VDD and VLP and the NMOS pair gates between VSS and VHN,
through transmission gates to the rail so that the full level is reached at
every corner. The buffer is strong towards the level that turns a switch on
and weak towards the one that turns it off, so each pair makes before it
breaks. The PMOS of the NMOS-side buffer sits in its own well on VHN, because
with its body on VDD it could not pull GD up to VHN in time at ss_cold. Its
gate sees at most VHN, about 0.8 V at ss_cold, so the PMOS that turns GD on is
14 um wide against 4 um for the one that turns GDB back on, and the ratio of
the two sets the DN charge of a pulse against UP's.

UP and DN each load the PFD with the first inverter (7 um of gate) and,
through the pass gate, the C-side output inverter (10.8 um), about 51 to
54 fF in all after extraction (Input load, below). Whatever drives UP and DN
must drive this with edges of about 20 ps, as the benches do.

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
by a sink of four fifths of its current, over a diode-connected PMOS of
0.15/0.4 um, at about fourteen times the switch's current per square. VHN comes
from the mirror image, over an NMOS diode of 0.17/0.13 um at about four times
the NMOS switch's current per square. With the switches at 8.4/0.13 um (Sizes,
below) VLP sits at 0.16 V (ss_hot) to 0.49 V (ff_cold) and VHN at 0.71 to
0.82 V, so at OUT = 0.6 V the source keeps 0.23 V (ss_cold) to 0.43 V (ff_hot)
across it and the sink 0.20 to 0.28 V. At ss_cold the PMOS switch has 0.68 V
from SP to VLP and 0.25 V from SP to OUT. These levels were read from operating
points of a scratch deck (the branch_pulse stimulus with UP and DN low) at the
seven corners. With the diodes of 2096efe the pump current fell to 47.4 uA at
ss_cold, because the narrower switch lifted SP and pushed the source into
triode. A longer PMOS diode lowers VLP and helps branch_mismatch at ss_hot:
``signoff sim signoff/twinpump.toml branch_dc --schematic`` on scratch clones
with only that diode changed gave 1.19 % at ss_hot for 0.15/0.3 um, 1.10 % for
0.15/0.4 um, 0.92 % for 0.15/1.2 um and 0.88 % for 0.15/2.0 um, and 0.50, 0.69
and 0.75 % at ss_cold for 0.3, 1.2 and 2.0 um. But 0.15/1.2 um leaves the
stack's sink only 0.07 V at ss_hot, and with it two of the 300 samples of
``make mc`` at ss_cold (seeds 69 and 162) found no operating point; both solve
with 0.4, 0.5 and 0.6 um. 0.15/0.4 um keeps 0.15 V on the sink at ss_hot.

The pair gates cannot take their levels straight from the stacks. Every edge
that pulls a PMOS pair gate down to VLP dumps its gate charge into VLP, about
0.1 mA on average at one pulse a period, and a stack of 4 uA lets VLP float up
until the pair no longer switches. An earlier draft did just that: with 40 um
switches and VLP from the stack alone, an UP pulse moved no charge at all in
branch_charge. Each rail is therefore a buffer. A five-transistor amplifier
(4 uA tail, input pair 8/0.5 um) compares the rail with its stack and drives a
wide pass device (an NMOS sink on VLP, a PMOS source on VHN) that carries 15 uA
at rest and as much as the edges need. The loop is Miller compensated by a
20 x 20 um cap_cmim from the pass gate to the rail, in series with a 6 kohm
rppd (0.5/11.5 um) that puts the zero of the capacitor in the left half-plane,
and the rail carries 2.1 pF of MOS capacitance. The amplifier was a quarter of
this size until the operating point at the crossings was mended (Operating
point, below).

cp_bias draws 54.7 (ss_cold) to 60.0 uA (ff_hot) from VDD besides IREF and the
replica leg, of which about 38 uA is the two rail buffers at rest. The rails sit
within 7.4 mV of their stacks at every corner (VHN at ff_hot). These figures
are bias_supply_ua and the rail and stack levels that bias_startup prints for
its first copy, from ``signoff sim signoff/twinpump.toml drive_width
bias_startup --schematic`` at 1ebd947, where the bench was still part of the
sign-off.

Operating point
---------------

cp_bias has one state. The bench bias_startup ramps VDD and VCM from 0 V over
1 us with eight copies of cp_branch and cp_bias, holds VBP, VLP and VHN of each
copy at 0 V or at VDD through switches until 1.5 us, and compares the copies at
10 us. The run starts from uic, so no operating-point search can choose the
state. twinpump/startup.py checks that every copy was held where its switches
put it and prints the largest difference between copies (start_spread_mv, our
row bias_start, at most 1 mV), the largest change over the last microsecond
(start_drift_mv), and the largest distance of MID from VCM (mid_error_mv, our
row bias_mid, at most 10 mV), since copies that agree could agree on a wrong
state. Both are stretch rows, because the locked pending list has no row that
could hold them open. The first two read at most 0.001 mV, the last digit that
ngspice echoes, at the seven corners and at the crossings of doc/crossings.rst,
and MID sits 3.5 mV above VCM at tt.

The bench and its rows live in signoff/crossings.toml and run outside CI, on
the schematic: ``make startup`` at the corners of the sign-off and ``make
crossings`` at the crossings. On the extracted cp_bias the eight-copy
transient had not finished at any corner after 14 minutes of one core each,
which the hour of CI cannot hold beside the other benches, so no extracted
figure of bias_start or bias_mid exists.

ngspice did not always find that state by its own search. At ss, -40 C and
1.32 V, during branch_dc's null search at OUT = 0.6 V, the operating point with
VTP = VBP + 25 mV diverged: every node of cp_bias read NaN, ngspice reported
trouble at IREF, and gmin stepping, source stepping and the transient operating
point all failed (doc/crossings.rst). Scratch decks of that operating point,
with the ngspice debug output on, showed two things. Newton's first step from 0
V never converges: with the IREF diode off, the 25 uA of IREF drives its node
to a voltage at which the PSP model returns NaN, as the compiled model does not
limit its voltage steps. So every operating point of these benches, at every
corner, goes on to gmin stepping. Its first iterations also find the matrix
singular at nets that only transistors off at 0 V hold, and a current-limited
IREF alone did not avoid the stepping (doc/ci_time.rst, Levers). There the
failing point stalled at a gmin of 3.9e-7 S, a conductance comparable to that
of the nodes of the rail amplifiers, which ran at 0.4 to 0.6 uA a side.

To find the loop that carried it, the same operating point was solved with one
part changed at a time, at 40 trim offsets from 0 to 19.5 mV at 1.32 V, and
for some changes at 105 points (21 offsets from -100 to 100 mV at supplies of
1.30 to 1.34 V). The table counts the points that needed source stepping or
more.

.. list-table::
   :header-rows: 1

   * - Scratch change at ss, -40 C
     - 40 points
     - 105 points
   * - none
     - 10 (one failed)
     - 7
   * - cp_drive without its output latch
     - 0
     - 0
   * - cp_drive not loading the gate buffers
     - 0
     -
   * - VLP of the branch from a voltage source
     - 0
     -
   * - VHN of the branch from a voltage source
     - 0
     -
   * - PMOS of the NMOS-side gate buffers with the body on VDD
     - 0
     -
   * - IREF from a voltage source
     - 0
     - 7
   * - rail amplifier tails 4 times wider
     - 0
     - 0

Every change to the rails, or to the drives and gate buffers that load them,
cured the crossing, while a stiff IREF did not over the wider sweep. The divergence
was carried by the rail buffers with the gate buffers on them. The VBP
amplifier was not broken in these runs, because MID has no other DC path. Whole
branch_dc runs (211 operating points) then sorted the candidates, counting the
operating points at which dynamic gmin stepping failed:

.. list-table::
   :header-rows: 1

   * - Cells
     - ss_cold_hv
     - fs_cold_lv
     - ss_cold
     - sf_cold_lv
   * - as they were (64a423d)
     - 35, and the run void
     - 11
     - 0 (as ss_cold_bcs)
     - 0
   * - cp_drive without its latch
     - 0
     - 33
     -
     -
   * - rail tails and Miller capacitors 4 times larger
     - 0
     - 0
     - 23, and the run void
     - 86
   * - rail tails 2 times larger, capacitors 1.4 times
     - 0
     - 12
     -
     -
   * - rail amplifiers 4 times larger whole, with the zero resistor
     - 0
     - 0
     - 0
     - 0

A wider tail alone raised the current density of the pair and the mirror, and
at 1.08 V and -40 C it took their headroom, so the failures moved to the cold
low-supply corners. The mend makes each rail amplifier four copies of the old
one at the same current density (tail, pair and mirror four times wider), so
every bias voltage stays where it was and no node hangs on a fraction of a
microamp. The Miller capacitor grew four times, to keep the unity-gain
frequency, and because its right-half-plane zero gm/C fell by four as well, a
6 kohm rppd in series moves it into the left half-plane. With the mend, none of
the 3165 operating points of branch_dc at the seven corners and the eight
crossings needed more than dynamic gmin stepping. No solver option was changed.

The rail loops were measured on scratch decks, broken at the sense gate of
each amplifier by a 1 MH inductor, with the test source through 1 F. They are
not committed, and no second method was run for them. As a hand check at tt,
gm of the VLP sense device (44.9 uS) over 2 pi times 0.6 pF gives 11.9 MHz
against the 10.3 MHz read, and the pass device's 0.36 mS into about 2 pF of
rail, with the zero at 83 MHz, gives about 77 degrees against 74.

.. list-table::
   :header-rows: 1

   * - Corner
     - VLP loop before (gain, UGF, margin)
     - VLP loop now
     - VHN loop before
     - VHN loop now
   * - tt
     - 111, 10.8 MHz, 66.4
     - 116, 10.3 MHz, 74.1
     - 338, 10.0 MHz, 67.1
     - 332, 11.1 MHz, 74.3
   * - ss_cold
     - 110, 11.3 MHz, 68.7
     - 112, 11.1 MHz, 80.0
     - 298, 10.2 MHz, 70.1
     - 294, 12.7 MHz, 79.9
   * - ss_hot
     - 301, 7.4 MHz, 72.9
     - 259, 7.1 MHz, 80.1
     - 171, 6.7 MHz, 71.6
     - 161, 7.2 MHz, 77.8
   * - ff_cold
     - 55, 15.1 MHz, 59.7
     - 56, 14.2 MHz, 68.5
     - 566, 14.5 MHz, 61.9
     - 557, 15.6 MHz, 70.3
   * - ff_hot
     - 136, 9.9 MHz, 64.3
     - 143, 9.3 MHz, 69.4
     - 338, 9.2 MHz, 64.8
     - 333, 9.5 MHz, 69.5
   * - sf
     - 102, 11.0 MHz, 66.2
     - 105, 10.4 MHz, 74.2
     - 338, 9.8 MHz, 67.1
     - 331, 11.2 MHz, 73.7
   * - fs
     - 118, 10.7 MHz, 66.7
     - 123, 10.3 MHz, 74.4
     - 341, 10.3 MHz, 67.2
     - 335, 11.1 MHz, 75.0
   * - ss_cold_hv
     - 69, 12.2 MHz, 66.9
     - 70, 12.0 MHz, 78.6
     - 429, 10.8 MHz, 69.6
     - 419, 13.4 MHz, 80.1

The mend costs about 6 uA of bias current and 800 um2 of MIM above the cell in
place of 200 um2.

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
     - 8.4/0.13 um, 4 fingers of 2.1 um
     - 1.09 um2
   * - NMOS pair, each side
     - steer_n
     - 8.4/0.13 um, 4 fingers of 2.1 um
     - 1.09 um2
   * - replica switches
     - cp_branch
     - 8.4/0.13 um each
     - 2.18 um2
   * - drives and gate buffers
     - cp_branch
     - two cp_drive (5.02 um2 each) and twelve buffer devices (6.47 um2)
     - 18.70 um2 with the replicas
   * - bias
     - cp_bias
     - 691 um2 of gate, of which 380 um2 is MOS decoupling on VBN, VLP and VHN
     - 691 um2

The steering switches went through four sizes. At 40/0.2 um the DC rows held
at every corner (0.80 % at ss_hot), but each gate edge dumped about 40 fC into
the rails, and a single UP pulse read 5.7 fC against 10 fC. At 10/0.2 um the
charge was right but the switch dropped too much at OUT = 0.85 V, and ss_hot
read 2.2 %. 20/0.13 um has about the gate charge of the 10/0.2 um switch and a
third of its on-resistance, and held 0.82 % at ss_hot. The pulse rows (Pulse
width, below) took it to 8.4/0.13 um, four fingers of 2.1 um each, which is
close to the narrowest finger that carries the three Metal2 buses of a pair
(2.01 um). Its gate is 0.42 of the 20 um switch's, which shortens the on edge
of every pair gate, and with the lower VLP and higher VHN above the DC rows
still hold (branch_dc, below).

Area
----

The drawn areas and gate densities of the arrays and pairs are kept in
doc/area.rst, with the cp_quad budget line by line. With dense rows mirror_p
measures 731.1 um2 and mirror_n 699.5 um2, against 1234.8 and 1165.4 um2 when
the buses ran beside the fingers. cp_branch has no area row, so its arrays keep
their sizes and their sigma (below). The pump's area is set by cp_quad, whose
shared arrays quad_p and quad_n are drawn at smaller units (doc/mirrors.rst).

Runs
----

Unless named otherwise, the figures come from ``make test`` at 1ebd947, which
ran ``signoff run signoff/twinpump.toml`` with signoff 1.6c and ngspice-45 on
the schematics of cp_branch and cp_bias. The DC figures hold for the cells of
today, since no later change moved a DC level. The switching figures of Runs
(branch_charge, Pulse width, Drive width and Pulse trains) are of the drive
before the one of Sizing the drive, and After extraction gives those of today's
drive on the schematic and after extraction.

At 2bd9960 the benches took the short forms that CI runs (doc/ci_time.rst).
branch_dc takes its operating points from DC sweeps and gives the same figures.
branch_charge and branch_pulse used to send each stimulus as a train of eight
periods from the operating point and take the eighth, but the trains do not
settle in eight periods (Pulse trains, below). Each now sends one cycle from
the operating point and takes the charge into OUT over that cycle's own period
of 1.667 ns, and the period after it must carry no more than 0.1 fC, or the run
fails. The tables of branch_charge and Pulse width that say so are from the
eight-period trains. Those of the single cycles come from ``signoff sim
signoff/twinpump.toml branch_pulse branch_charge branch_dc --schematic`` on the
decks and cells of 2bd9960, with ``--at dn_pulse=0`` for UP alone.

branch_dc
~~~~~~~~~

OUT is swept from 0.35 to 0.85 V in steps of 50 mV, and a controlled source
holds OUTB at 1.2 V - OUT. One sweep runs with UP and DN low, one with UP high
and one with DN high, and each point after the first of a sweep starts from
the one before, so the deck needs four gmin steppings instead of 211
(Operating point). Such a point stops iterating sooner than a fresh one, so the
deck tightens reltol to 1e-5, and the currents then agree with those of fresh
operating points to the printed digit. mismatch_pct is taken with the trim
gate tied to VBP, so a ratio error between source and sink shows in it (case
C1 of the design review). The trim must still be able to null the idle
current: a fourth sweep sets the trim offset to each end of its range (-0.4
and +0.4 V about VBP), and the idle current must change sign between them at
every output voltage, or the deck prints mismatch_pct = 100. The nulled figure
comes from the full form (benches/full/branch_dc.sp, ``make characterise``),
which searches the null in 24 steps at seven output voltages. It shows the
slope of each side and is printed, not gated. The table is from that form at
1ebd947. The short form on the schematic at 2bd9960 gives the same worst
mismatch (1.107 % at ss_hot) and the same range of pump current over the
corners (48.53 to 50.36 uA). Currents in uA, mismatch in %.

=========  ==================  ==================  ===========  ========  ============  ===============
Corner     UP/DN at 0.35 V     UP/DN at 0.85 V     mismatch     nulled    single-ended  pump current
=========  ==================  ==================  ===========  ========  ============  ===============
tt         49.61 / 49.53       49.61 / 49.53       0.15         1.47      1.62          49.53 to 49.71
ss_cold    48.53 / 48.77       48.53 / 48.77       0.50         1.78      2.26          48.53 to 48.87
ss_hot     48.63 / 49.18       48.63 / 49.18       1.11         4.50      5.30          48.63 to 49.59
ff_cold    49.48 / 49.40       49.48 / 49.40       0.17         0.97      1.14          49.40 to 49.50
ff_hot     50.31 / 49.95       50.31 / 49.95       0.72         2.04      2.76          49.95 to 50.36
sf         49.70 / 49.65       49.70 / 49.65       0.09         1.25      1.35          49.65 to 49.80
fs         49.48 / 49.38       49.48 / 49.38       0.22         1.67      1.89          49.38 to 49.59
=========  ==================  ==================  ===========  ========  ============  ===============

ss_hot is the limit, where the pump current falls from 49.59 uA in the middle
of the range to 48.63 uA at its ends, and the row holds with 1.11 % against
1.5 %. The rail amplifiers of the operating-point mend moved no figure of this
table by more than 0.06 uA or 0.02 %. The figures are symmetric in v because the differential current
averages OUT and OUTB. With the 20 um switches of 2096efe this table read
0.82 % at ss_hot and 0.29 % at ss_cold, and the single-ended figure 3.95 and
1.59 %. The narrower switches cost that margin: the single-ended figure, for
the stretch row branch_mismatch_single, now misses 1.5 % at tt, ss_cold,
ss_hot, ff_hot and fs (5.30 % at ss_hot), where it missed at ss_hot, ss_cold
and ff_hot before. The architecture's remedy for the range ends is headroom (a
regulated cascode, R15), which is not built. Every fresh operating point of
this bench goes through gmin stepping, for the reason given under Operating
point, and none needs more. The printed points are smooth in v and agree
between corners, so no node was left floating that we could see.

branch_mc
~~~~~~~~~

The signed mismatch at OUT = OUTB = 0.6 V with the trim gate on VBP, 40 samples
at each corner in ``make test``:

=========  ======  ======
Corner     mean    sigma
=========  ======  ======
tt         0.07    0.54
ss_cold    0.06    0.61
ss_hot     0.12    0.48
ff_cold    0.05    0.63
ff_hot     0.08    0.47
sf         0.06    0.52
fs         0.07    0.57
=========  ======  ======

With the 20 um switches of 2096efe the same 40 samples gave sigmas of 0.43 to
0.65 %, and with the rail amplifiers before the operating-point mend 0.50 to
0.69 % (means -0.11 to -0.20 %). The larger amplifiers hold VLP and VHN closer
to their stacks from sample to sample, which takes about a tenth off the sigma
and moves the mean by about 0.25 %.

``make mc`` (``signoff sim signoff/twinpump.toml branch_mc --schematic
--samples 300`` at ss_cold and ff_cold, each corner in build/mc/CORNER, run on
the cells of this commit) gave a sigma of 0.586 % (mean 0.00 %) at
ss_cold and 0.597 % (mean -0.01 %) at ff_cold, against the aim of 0.8 %. Before
the operating-point mend they were 0.564 and 0.568 %, and with 2096efe 0.48 and
0.49 %. Every one of the 600 samples found its operating point with no more
than dynamic gmin stepping. The first 40 of those 300 samples are the 40 of
``make test``, because sample n always runs with seed n.

branch_charge
~~~~~~~~~~~~~

Identical 200 ps UP and DN pulses with the outputs held at 0.6 V. The UP-only
line comes from the same deck with ``--at dn_pulse=0``, and the DN-only line
from the 200 ps DN run of branch_pulse, which has the same stimulus. The short
form sends one cycle from the operating point and takes the charge into OUT
over its period:

==========  =========  =========  =========
Corner      both (fC)  UP only    DN only
==========  =========  =========  =========
tt          0.52       9.19       -8.75
ss_cold     0.45       8.76       -8.39
ss_hot      0.46       8.82       -8.45
ff_cold     0.52       9.13       -8.66
ff_hot      0.69       9.37       -8.75
sf          0.33       9.00       -8.74
fs          0.67       9.28       -8.69
ss_cold_hv  0.32       8.94       -8.67
==========  =========  =========  =========

The row holds at every corner, with 0.69 fC at ff_hot the worst, and the
period after the cycle carries at most 0.009 fC. The figures below are the
eighth period of a train of eight from 1ebd947. The first is from ``make
test``, the second from ``signoff sim signoff/twinpump.toml branch_charge
--schematic --at dn_pulse=0`` and the third from branch_pulse in ``make
test``. The figures before the operating-point mend (64a423d) are in brackets.

=========  ==============  ==============  ================
Corner     both (fC)       UP only         DN only
=========  ==============  ==============  ================
tt         0.12 (-0.00)    9.38 (9.39)     -8.85 (-8.84)
ss_cold    0.23 (0.08)     8.97 (8.99)     -8.46 (-8.46)
ss_hot     -0.12 (-0.17)   8.97 (8.96)     -8.61 (-8.56)
ff_cold    0.17 (0.07)     9.32 (9.34)     -8.88 (-8.87)
ff_hot     0.16 (0.11)     9.55 (9.56)     -8.88 (-8.84)
sf         -0.00 (-0.13)   9.19 (9.20)     -8.84 (-8.84)
fs         0.25 (0.15)     9.49 (9.51)     -8.78 (-8.75)
=========  ==============  ==============  ================

The row held at every corner in the trains too, with 0.25 fC at fs the worst.
The period before the last differed by up to 0.06 fC there, but that is no
sign of a steady state: a scratch run of the same train on the schematic at tt
swings between 0.12 and 0.59 fC over 30 periods (Pulse trains). With the larger rail
amplifiers the balanced charge moved by up to 0.15 fC (ss_cold), while each
side alone moved by at most 0.05 fC.

A single pulse still does not deliver its full 50 uA x 200 ps = 10 fC. UP
alone gives 8.76 to 9.37 fC and DN alone 8.39 to 8.75 fC in one cycle from
rest, the loss of the next section: the charge follows I x (t - t0) with t0 of
15 to 42 ps. The balanced row is met because the losses of UP and DN are
close, as their t0 are.

The hand anchor is tests/test_branch_charge.py. It runs the UP-only case at tt
and at ss_hot on the schematic and requires 10 fC with the sign of UP within
10 %. With the drive of that time it read 9.19 fC at tt and 8.82 fC at ss_hot,
under the 9.0 fC edge (8.97 fC in the eight-period train, 8.0 fC with
2096efe). With today's drive it reads 11.00 fC at tt and 11.35 fC at ss_hot,
over the 11.0 fC edge, because the skewed drive holds each pair on for longer
than the pulse (``signoff sim signoff/twinpump.toml branch_charge
--schematic --at dn_pulse=0``). ss_hot stays a listed miss of the test.

Pulse width
~~~~~~~~~~~

benches/branch_pulse.sp sends single UP pulses and then single DN pulses of
50, 100, 200 and 400 ps at half swing (20 ps edges) into the branch with both
outputs held at 0.6 V. Each pulse starts 0.5 ns into its own transient from
the operating point, and the charge into OUT is integrated over that first
period of 1.667 ns. twinpump/pulse.py fails the run when the period after any
pulse carries more than 0.1 fC, since that pulse has not ended within its
period. The deck also takes the pump current of each side at OUT = OUTB =
0.6 V from three operating points, as branch_dc does. twinpump/pulse.py then
fits a straight line Q = I x (t - t0) to the four widths of each side by least
squares and prints the figures of our own rows:

==============  ======================================================  =========
Row             Figure                                                  Limit
==============  ======================================================  =========
pulse_fraction  least charge of any width as a fraction of I x t        >= 0.5
pulse_t0        larger magnitude of t0 of UP and DN                     <= 30 ps
pulse_t0_skew   magnitude of the difference of t0 between UP and DN     <= 10 ps
pulse_slope     larger error of the fitted slope from the pump current  <= 5 %
pulse_reset     charge of the 200 ps pulse as a fraction of I x 200 ps  >= 0.8
                with the sign of its side, worse of UP and DN
==============  ======================================================  =========

pulse_reset binds after extraction, because the PFD's reset pulse is about
200 ps wide, and a pump that swallows it has a dead zone at lock. The other
four rows are our own open rows while the area row decides the drive.

On the schematic of 2bd9960, before the gate buffers were resized for the
floorplanned layout (After extraction), single pulses from rest give the
charge in fC at each width, then the fitted slope and t0 of each side:

.. list-table::
   :header-rows: 1

   * - Corner
     - UP at 50 / 100 / 200 / 400 ps (fC)
     - DN at 50 / 100 / 200 / 400 ps (fC)
     - slope UP / DN (uA)
     - t0 UP / DN (ps)
   * - tt
     - 0.02 / 4.08 / 9.19 / 19.17
     - -0.03 / -4.20 / -8.75 / -18.35
     - 53.3 / 50.6
     - 35.1 / 32.7
   * - ss_cold
     - 0.00 / 3.49 / 8.76 / 18.63
     - 0.00 / -3.18 / -8.39 / -17.94
     - 52.4 / 50.6
     - 40.1 / 41.8
   * - ss_hot
     - 0.00 / 3.43 / 8.82 / 18.92
     - 0.00 / -3.80 / -8.45 / -17.67
     - 53.3 / 49.1
     - 41.2 / 35.1
   * - ff_cold
     - 1.72 / 4.17 / 9.13 / 19.02
     - -1.68 / -4.07 / -8.66 / -18.50
     - 49.4 / 48.0
     - 15.4 / 16.2
   * - ff_hot
     - 1.52 / 4.25 / 9.37 / 19.46
     - -1.56 / -4.26 / -8.75 / -18.32
     - 51.1 / 47.5
     - 18.2 / 14.5
   * - sf
     - 0.01 / 3.88 / 9.00 / 18.99
     - -0.03 / -4.18 / -8.74 / -18.43
     - 53.0 / 50.9
     - 37.1 / 33.3
   * - fs
     - 0.26 / 4.20 / 9.28 / 19.24
     - -0.04 / -4.07 / -8.69 / -18.24
     - 52.9 / 50.4
     - 31.6 / 33.6
   * - ss_cold_hv
     - 0.02 / 3.97 / 8.94 / 18.80
     - -0.02 / -3.99 / -8.67 / -18.41
     - 52.3 / 51.0
     - 35.8 / 35.2

This is within 0.45 fC of the eight-period trains below at every width and
corner, with the 400 ps UP pulse 0.3 to 0.45 fC lower alone than in a train,
and t0 within 3.6 ps (ff_hot, DN). On the schematic a train moves much less
from period to period than after extraction (Pulse trains), so the two methods
stay close here. t0 is 14.5 to 41.8 ps, a 50 ps pulse moves 0.68 of I x t at
ff_cold and 0.60 at ff_hot, the skew of t0 is 0.5 to 6.1 ps, and the slope is
3.0 to 7.4 % over the pump current (48.86 to 50.36 uA). The rows stand as in
the trains: only pulse_t0_skew is met.

The table below gives the same figures from eight-period trains, where each
width ran as a train of eight and the charge was taken over the eighth period.
It comes from ``make test`` at 1ebd947, and the last column from the same
bench on a scratch clone of 2096efe, the commit before the drive, the buffers
and the switches were changed for pulse width.

.. list-table::
   :header-rows: 1

   * - Corner
     - UP at 50 / 100 / 200 / 400 ps (fC)
     - DN at 50 / 100 / 200 / 400 ps (fC)
     - slope UP / DN (uA)
     - t0 UP / DN (ps)
     - t0 UP / DN, 2096efe (ps)
   * - tt
     - 0.02 / 4.19 / 9.38 / 19.59
     - 0.00 / -4.37 / -8.85 / -18.41
     - 54.4 / 50.7
     - 35.0 / 31.4
     - 66.8 / 64.6
   * - ss_cold
     - 0.00 / 3.51 / 8.97 / 19.08
     - 0.00 / -3.13 / -8.46 / -18.03
     - 53.7 / 51.0
     - 40.6 / 42.2
     - 69.6 / 73.5
   * - ss_hot
     - 0.00 / 3.48 / 8.97 / 19.24
     - 0.00 / -3.82 / -8.61 / -17.74
     - 54.2 / 49.3
     - 41.4 / 34.5
     - 70.4 / 73.1
   * - ff_cold
     - 1.63 / 4.26 / 9.32 / 19.45
     - -1.77 / -4.25 / -8.88 / -18.65
     - 50.8 / 48.1
     - 16.9 / 13.1
     - 39.7 / 42.1
   * - ff_hot
     - 1.56 / 4.36 / 9.55 / 19.85
     - -1.72 / -4.40 / -8.88 / -18.40
     - 52.1 / 47.3
     - 17.8 / 10.9
     - 43.6 / 44.2
   * - sf
     - 0.00 / 3.98 / 9.19 / 19.41
     - 0.00 / -4.36 / -8.84 / -18.45
     - 54.1 / 50.8
     - 37.1 / 31.7
     - 66.6 / 66.3
   * - fs
     - 0.21 / 4.32 / 9.49 / 19.67
     - 0.00 / -4.18 / -8.78 / -18.35
     - 54.1 / 50.7
     - 31.9 / 33.1
     - 65.8 / 63.6

The pump current is 48.86 to 50.36 uA at these corners. One row is met on the
schematic: t0 of UP and DN differ by 1.2 to 7.0 ps, ff_hot the worst. The
other three are not met:

- t0 is 16.9 to 42.2 ps and over 30 ps at five corners, ss_cold at 42.2 ps the
  worst and tt at 35.0 ps.
- A 50 ps pulse moves 0.66 of I x t at ff_cold and 0.62 at ff_hot, but at most
  0.08 at the other five corners, and nothing for DN there.
- The fitted slope is 2.8 to 9.9 % over the pump current. The line is bent,
  not the current: in a scratch sweep at tt (UP alone, charge over one steady
  period, with the 0.15/1.2 um VLP diode of the search below, not committed)
  the UP charge grew by 50.4, 50.0, 49.8 and 49.8 uA from 200 to 300, 400, 600
  and 800 ps against a pump current of 49.7 uA. Above 200 ps the charge
  follows the pump current, and the losses at 50 and 100 ps steepen the
  least-squares line through 50 to 400 ps.

With 2096efe, t0 was 40 to 74 ps, and 50 and 100 ps moved nothing at five
corners. All four rows stay on signoff/pending, pulse_t0_skew only because
cp_branch is not laid out.

What was changed
^^^^^^^^^^^^^^^^

Node probes of a 100 ps UP pulse at ss_cold (scratch decks with the
branch_pulse stimulus over four periods, not committed) found two causes in
2096efe.

The first was in cp_drive. Its C path had one more inverter than its T path,
and a cross-coupled latch tied the two first-stage nodes, so the latch held T1
up until C1 had switched. IN to T1 took 74 ps and IN to TU 154 ps, and T1 took
113 ps to fall from 90 to 10 %. With a 100 ps pulse TU rose to only 0.08 V. The
new cp_drive makes C through a pass gate, so each path has one stage before its
output inverter, and only the outputs keep a weak latch. With 12/24 um output
inverters and the old buffers, this alone took the UP t0 at ss_cold from 70 to
45 ps in the scratch decks.

The second is in the buffers and the pair. For the PMOS pair the current
changes sides where GU and GUB cross, and with make-before-break that crossing
lies close to VLP, because GUB is still on while GU comes down. SP carries the
drains of the whole source array and of both switches, so any crossing away
from VLP moves SP and the charge goes into SP rather than OUT. The handover
therefore waits until the on edge of the gate is nearly complete, and a pulse
shorter than that edge is lost. The NMOS pair is the mirror image, with VHN.
Three checks on scratch decks at ss_cold with the 20 um switches showed that
the pair itself was not the limit:

- T and C from ideal sources with 20 ps edges and the old 18 um buffers:
  100 ps gave 2.9 fC on UP, t0 47 ps (UP) and 68 ps (DN).
- Ideal gate drive (GU, GUB, GD and GDB from behavioural sources that follow T
  with 20 ps edges, crossing at mid-swing): 50 ps gave 1.85 fC, t0 11 and 9 ps,
  slopes of 51.0 and 50.6 uA. This crossing breaks before it makes, which the
  design keeps out.
- Stiff rails (1 nF on VLP or on VHN) moved t0 by 5 to 9 ps.

The on edge is set by the gate load of the switch, and the 20 um switches
(Sizes, above) were wider than 50 uA needs. At 8.4 um, with 6/12 um first
stages and pass gates, 8/16 um outputs and on devices of 12 um (PMOS pair) and
24 um (NMOS pair) in the buffers, the scratch decks gave t0 of 18 and 16 ps at
ss_cold and 4 and 1 ps at tt, but t0 of UP and DN differed by 14 to 24 ps at
ss_hot, ff_cold, ff_hot, sf and fs, and the pump current fell to 47.4 uA at
ss_cold until VLP and VHN were moved (cp_bias, above). The widths of cp_drive
(ten, with the two halves of the latch tied) and of the buffers (six, with the
GU and GUB sides tied) were then set by a scratch coordinate search at the
seven corners, each step scaling one width by 1.5 or 1.3 and keeping the change
if it lowered a cost: the sum of the shortfalls of t0, of the UP/DN difference
of t0 and of the slope, each over its limit, from twinpump/pulse.py's fit to
the charge over one steady period. Its first 36 steps ran with VLP from a
0.15/0.3 um diode; the last 15 ran with a 0.15/1.2 um diode, with the
difference weighted three times and held under 8 ps, and their changes, which
lowered the cost by letting t0 grow to 47 to 50 ps, were not kept. Of about
fifty evaluated sets, the starting sizes gave t0 up to 31 ps with a difference
up to 16 ps with the 0.15/1.2 um diode, and the sizes of this commit 42 ps with
a difference under 10 ps. With the 0.15/0.4 um diode that cp_bias now has
(cp_bias, above), the same measure gives these sizes 42.5 ps and 7.0 ps,
against 42.2 and 8.0 ps with 0.15/1.2 um. None brought t0 under 30 ps and the
difference under 10 ps at once. The sizes are:

- cp_drive: first inverter 4/12 um (NMOS/PMOS), pass gate 4/8 um, T output
  8/10.75 um, C output 8/16 um and the output latch 2.25/3 um. T rises more
  slowly than C falls, because T starts the UP pair's on edge (the NMOS from
  VLP) and C the DN pair's (the PMOS from VHN, with less drive).
- PMOS pair buffers: 8 um NMOS and 8 um PMOS helper to VLP, 2 um PMOS off
  device to VDD.
- NMOS pair buffers: 16 um PMOS and 5.25 um NMOS helper to VHN, 3 um NMOS off
  device to VSS.

The 50 ps pulse is now lost in cp_drive itself: a scratch probe at ss_cold
with the cells of this commit shows T1 falling to 0.10 V but TU rising to only
0.37 V and CU falling to only 0.73 V, so GU stays at 1.06 V; with 100 ps, TU
reaches 1.16 V and GU 0.11 V. A faster drive costs the UP/DN balance in the
search above.

Two other changes were tried on scratch decks and not kept. A capacitive kick
(a cap_cmim from the complement of each buffer's input onto its pair gate),
with the 20 um switches, passed 100 ps at ss_cold with t0 of 38 and 2 ps, but it
overshoots at the fast corners, where the swing onto VLP and VHN is smaller,
and a 50 ps pulse read 9.6 fC at ff_cold. A lower off level for each pair gate
(the off devices pulled to an ideal 0.8 V for the PMOS pair and 0.25 V for the
NMOS pair), with the 8.4 um switches and the search's starting sizes, made the
weak off edge slower still, so that UP overran (t0 of -38 to -74 ps at five
corners) while DN lay between -5 and 48 ps. The next attempt is a drive whose T
and C outputs switch within 25 ps at ss_cold with the buffers of this commit as
their load.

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
tt         192.1     187.6     4.6          0.23 fC      1.7
ss_cold    186.5     181.9     4.6          0.23 fC      2.6
ss_hot     186.4     182.0     4.4          0.22 fC      3.2
ff_cold    195.3     191.1     4.2          0.21 fC      0.8
ff_hot     194.3     189.9     4.4          0.22 fC      1.1
sf         191.4     186.8     4.6          0.23 fC      1.6
fs         192.8     188.3     4.6          0.23 fC      1.7
=========  ========  ========  ===========  ===========  ===============

The two identical stages agree within 3.2 ps. The pairs differ by 4.2 to 4.6
ps, 0.21 to 0.23 fC, which is inside the 0.5 fC a phase budget at every corner.
With the drive of 2096efe the DN pair was 6.8 to 11.0 ps wider. Both pairs
cross for 182 to 195 ps of the 200 ps pulse. The crossing width is a figure of
the gates, not of the charge: at tt the UP side crosses 4.6 ps longer, while a
200 ps UP pulse moves 9.38 fC and a DN pulse 8.85 fC (branch_pulse), so the
pairs do not hand their current over at the crossing. branch_charge is the
figure that counts, and it holds. R7 stays pending until quad_charge is built.

Pulse trains
------------

branch_charge and branch_pulse sent their stimulus as a train, one pulse every
1.667 ns from the operating point, and took the charge of the eighth period.
benches/full/branch_train.sp runs the same 200 ps trains for 60 periods on the
extracted cells, with 5 ps steps. The table gives the charge in fC of the first
period (which is what the single cycle now measures), of the eighth (the old
figure) and the range over periods 41 to 60, from the command of ``make
characterise`` with the deck of the commit after 2bd9960, which mended the
selection of DN alone and both in 2bd9960's copy:

.. list-table::
   :header-rows: 1

   * - Corner
     - UP alone, periods 1 / 8 / 41 to 60
     - DN alone
     - both
   * - tt
     - 4.27 / 3.99 / 4.80 to 5.02
     - -5.55 / -5.33 / -5.98
     - -1.53 / -1.42 / -1.68 to -1.57
   * - ss_cold
     - 0.01 / -0.03 / -0.03
     - -0.04 / -0.01 / -0.01
     - -0.04 / -0.04 / -0.04
   * - ss_hot
     - 0.03 / -0.02 / -0.02
     - -0.61 / -0.18 / -0.70 to -0.63
     - -0.08 / -0.05 / -0.09
   * - ff_cold
     - 12.14 / 12.63 / 12.12 to 12.64
     - -7.34 / -7.55 / -7.40 to -7.35
     - 6.79 / 6.28 / 6.24 to 6.72
   * - ff_hot
     - 11.64 / 12.19 / 11.70 to 11.96
     - -7.02 / -7.08 / -7.37
     - 4.90 / 4.78 / 4.23 to 4.66
   * - sf
     - 3.26 / 3.33 / 3.43 to 3.59
     - -5.96 / -6.02 / -6.17
     - -2.15 / -2.40 / -2.21 to -2.16
   * - fs
     - 5.99 / 5.39 / 6.81 to 7.06
     - -4.28 / -3.96 / -4.85
     - 0.57 / 0.28 / 0.54 to 0.73
   * - ss_cold_hv
     - 2.35 / 2.44 / 2.52 to 2.67
     - -5.29 / -5.23 / -5.66
     - -0.81 / -0.66 / -1.17 to -1.15

The eighth period is no steady state. At tt UP alone falls from 4.27 to about
3.5 fC over the first three periods, then climbs to 5.0 fC by period 30 and
swings about it with a period of some 20 periods (35 ns), at ff_cold it still
swings by 0.5 fC after 60, and at fs it ends 1.0 fC above the first period. DN
alone settles within about 40 periods, up to 0.57 fC (fs) beyond its first
period. The balanced train, which branch_charge judges, stays within 0.7 fC of
its first period over periods 41 to 60 (ff_hot the furthest), and it meets or
misses the 2 fC limit at the same corners either way. Two periods in a row can
agree within 0.1 fC anywhere on that swing, so the old check of the last period
against the one before could not tell a settled train from one 1 fC away from
its end. A scratch run of the same train on the schematic at tt swings between
9.18 and 9.38 fC for UP alone and between 0.12 and 0.59 fC for both, so the
schematic rings too, only less.

Two things carry the swing, as scratch copies of the tt train with the bias
nodes written out show. Each edge of GU dumps its gate and wire charge into
VLP, which rises by about 60 mV during the first UP pulse. In a train it is 67
mV high at the end of the third period, and the rail amplifier brings it back
only by period 30. And the VBP loop of cp_bias rings: sampled at the end of
each period, MID swings by 45 mV peak to peak over the first 30 ns and by 19 mV
over the last ten periods. A scratch deck (not committed) broke the loop at the
gate of the amplifier's MID input on the schematic of cp_branch with cp_bias,
drove that gate through a series voltage source and read the loop gain as
-v(MID)/v(gate):

==========  ======================  ==================================
Corner      as built (UGF, margin)  20 x 20 um with 10 kohm (scratch)
==========  ======================  ==================================
tt          31.0 MHz, 12.6          13.9 MHz, 75.7
ss_cold     34.9 MHz, 11.4          16.2 MHz, 80.4
ss_hot      20.6 MHz, 28.9          8.4 MHz, 78.8
ff_cold     40.0 MHz, 2.7           19.7 MHz, 72.6
ff_hot      26.0 MHz, 15.5          11.5 MHz, 71.1
sf          not run                 13.9 MHz, 75.5
fs          not run                 14.0 MHz, 75.8
ss_cold_hv  not run                 16.8 MHz, 80.6
==========  ======================  ==================================

R11 asks for 60 degrees. The loop is Miller compensated by a 10 x 10 um MIM
from VBP to MID, but the source gates on VBP and the replica at MID leave its
second pole near the crossover, so it rings at the 20 to 40 MHz that the trains
show. A four times larger capacitor alone gave 42 to 61 degrees in the same
deck, and with a 10 kohm resistor in series, whose zero sits near the second
pole, 71 to 80 degrees at 8 to 20 MHz. With that change the UP train on the
schematic came within 0.02 fC of its final value after 11 periods, while the
balanced one still crept from 0.14 to 0.40 fC over 20 periods, so the rail
recovery is the slower part there. The change is not built, with the
floorplan of cp_branch or since: it moves every switching figure and the cell's
MIM, and it belongs with the rail work of cp_quad (pending row
``unbuilt:review:R11``). Until then a
charge per period of a train is not a figure that a short bench can reach, and
the benches take single cycles from rest.

After extraction
----------------

``signoff run signoff/twinpump.toml`` extracts cp_branch and cp_bias with
parasitics = "rc" and runs every bench on the extracted netlists, with the KLU
solver (one branch_mc sample at tt gave mismatch_pct -0.104092 with both
solvers) and ``rshunt=1e15`` (1 fS from every node to ground). Without that
option one operating point of branch_dc's null search at ss_cold failed in the
clean-clone CI of c262c16. With it, the two void decks of that CI found every
point, and mismatch_pct agreed within 0.0003 % with a run that had converged
without it.

The extracted figures below come from a whole ``signoff run`` of the cells of
this commit into a scratch folder. The schematic figures come from ``signoff
sim signoff/twinpump.toml branch_dc branch_pulse branch_charge --schematic`` on
the same cells. Mismatch and sigma are in %, the sigma is that of the 40
samples of branch_mc on the extracted netlist, and the pump current is the
range over OUT of both sides:

==========  ===========  ===========  ============
Corner      mismatch     sigma        pump (uA)
            sch / ext    ext          ext
==========  ===========  ===========  ============
tt          0.15 / 0.21  0.53  48.23-48.43
ss_cold     0.50 / 0.56  0.60  47.02-47.38
ss_hot      1.11 / 1.24  0.48  47.57-48.59
ff_cold     0.17 / 0.22  0.61  47.83-47.94
ff_hot      0.72 / 0.84  0.46  48.88-49.33
sf          0.09 / 0.14  0.51  48.37-48.53
fs          0.22 / 0.29  0.56  48.07-48.30
ss_cold_hv  0.07 / 0.11  none  47.72-47.78

The switching rows: branch_charge in fC, the charge of a single 200 ps pulse
of each side as a fraction of I x 200 ps (pulse_reset takes the worse), and
the worst t0 and the skew of t0 in ps:

==========  =============  =============  =============  =============  ============
Corner      charge (fC)    UP 200 ps      DN 200 ps      worst t0       t0 skew
            sch / ext      sch / ext      sch / ext      sch / ext      sch / ext
==========  =============  =============  =============  =============  ============
tt          -1.01 / -0.17  1.106 / 1.039  1.216 / 1.094   13.9 /  31.6  22.8 /  8.8
ss_cold     -1.35 / -0.09  1.179 / 1.120  1.327 / 1.154   14.7 /  61.6   7.3 /  1.3
ss_hot      -0.42 /  0.70  1.145 / 1.113  1.198 / 1.067   18.5 /  61.3   5.8 /  5.0
ff_cold     -0.90 / -0.80  1.086 / 0.985  1.184 / 1.104   32.9 /  24.3  16.4 / 18.0
ff_hot      -0.10 /  0.22  1.056 / 0.993  1.074 / 1.010   17.0 /  24.3   7.8 /  6.5
sf          -0.91 /  0.04  1.099 / 1.021  1.199 / 1.055    8.7 /  25.5  16.7 /  6.7
fs          -1.05 / -0.36  1.107 / 1.049  1.221 / 1.120   16.0 /  46.4  26.3 / 25.0
ss_cold_hv  -1.20 / -0.22  1.130 / 1.025  1.258 / 1.089   18.7 /  39.3  23.6 / 16.2

The single pulses of the extracted branch_pulse at each width, with the fitted
slope and t0 of each side:

.. list-table::
   :header-rows: 1

   * - Corner
     - UP at 50 / 100 / 200 / 400 ps (fC)
     - DN at 50 / 100 / 200 / 400 ps (fC)
     - slope UP / DN (uA)
     - t0 UP / DN (ps)
   * - tt
     - 0.00 / 5.32 / 10.06 / 19.52
     - 0.00 / -3.95 / -10.59 / -19.43
     - 53.0 / 54.5
     - 22.8 / 31.6
   * - ss_cold
     - 0.00 / 0.02 / 10.62 / 19.91
     - 0.00 / -0.03 / -10.94 / -19.85
     - 60.7 / 60.6
     - 61.6 / 60.3
   * - ss_hot
     - 0.00 / 0.89 / 10.82 / 20.44
     - 0.00 / -0.04 / -10.36 / -19.29
     - 61.2 / 58.8
     - 56.3 / 61.3
   * - ff_cold
     - 0.03 / 5.02 / 9.44 / 18.77
     - -0.04 / -6.67 / -10.59 / -19.18
     - 51.0 / 50.3
     - 24.3 / 6.4
   * - ff_hot
     - 0.06 / 5.15 / 9.80 / 19.42
     - -0.04 / -5.54 / -9.96 / -18.87
     - 52.8 / 50.7
     - 24.3 / 17.8
   * - sf
     - 0.00 / 5.03 / 9.90 / 19.43
     - 0.00 / -5.38 / -10.24 / -18.96
     - 53.0 / 51.3
     - 25.5 / 18.9
   * - fs
     - 0.00 / 5.46 / 10.14 / 19.54
     - -0.01 / -2.07 / -10.82 / -19.84
     - 52.9 / 58.0
     - 21.4 / 46.4
   * - ss_cold_hv
     - 0.00 / 5.16 / 9.80 / 19.04
     - -0.01 / -2.95 / -10.40 / -19.18
     - 51.7 / 54.9
     - 23.1 / 39.3

Every row of cp_branch holds after extraction at every corner: branch_mismatch
1.24 % at ss_hot against 1.5 %, branch_sigma 0.61 % at ff_cold against 1 %,
branch_charge -0.80 fC at ff_cold against 2 fC, branch_current 47.02 uA at
ss_cold against 45 uA, and pulse_reset 0.985 at ff_cold (UP) against 0.8. Each
period after a pulse carries at most 0.03 fC. The 50 ps rows do not: no corner
moves more than 0.016 of I x t with a 50 ps pulse, and t0 reaches 62 ps. They
stay on signoff/pending with these figures. At ss_cold and ss_hot a 100 ps
pulse moves nothing either, while a 200 ps pulse moves 1.07 to 1.15 of I x t.
Scratch runs of the same extracted netlists with single pulses of 100, 125,
150 and 175 ps (one cycle from rest, as branch_pulse, from scratch scripts
that are not committed) place the edge of that dead zone:

==========  ============================  ==============================
Corner      UP at 100 / 125 / 150 / 175   DN at 100 / 125 / 150 / 175
==========  ============================  ==============================
ss_cold     0.02 / 6.51 / 8.17 / 9.45     -0.03 / -0.09 / -6.56 / -9.60
ss_hot      0.89 / 6.63 / 8.26 / 9.59     -0.04 / -2.90 / -7.71 / -9.23
ss_cold_hv  5.16 / 6.47 / 7.59 / 8.69     -2.95 / -7.12 / -8.50 / -9.45
==========  ============================  ==============================

So DN turns over between 125 and 150 ps at the slow corners, and the PFD's
reset pulse keeps about 50 ps of margin there, against 25 ps with the drive of
40c8a91. A PFD whose reset pulse comes out narrower than about 150 ps at ss
would put the pump back in its dead zone, and pulse_reset would not see it, as
it runs 200 ps only.

The drive is sized on the extracted layout, not on the schematic. On the
schematic a 200 ps pulse moves 1.06 to 1.33 of I x 200 ps, since the skewed
drive holds each pair on for longer than the pulse and nothing slows its
edges, and branch_charge reads -1.35 fC at ss_cold. That is within the limit,
but the schematic hand anchor of branch_charge now reads 11.35 fC at ss_hot,
past its 11 fC edge (branch_charge, above). A 50 ps pulse moves up to 1.04 of
I x t on the schematic (pulse_fraction passes at two corners there) and
nothing after extraction.

Input load
~~~~~~~~~~

benches/branch_input.sp drives UP and then DN with a 1 ns pulse of 20 ps edges
and takes the charge that each source delivers over 300 ps from the start of
each edge, divided by VDD. It is our own bench with printed figures and no
row, so ``signoff run`` does not run it. ``signoff sim signoff/twinpump.toml
branch_input`` on the extracted cells of this commit gives, in fF:

==========  ===============  ===============
Corner      UP rise / fall   DN rise / fall
==========  ===============  ===============
tt          51.6 / 51.5      52.4 / 52.4
ss_cold     50.4 / 50.3      51.3 / 51.1
ss_hot      50.5 / 50.4      51.4 / 51.2
ff_cold     52.8 / 52.8      53.7 / 53.7
ff_hot      52.7 / 52.7      53.6 / 53.6
sf          51.5 / 51.5      52.4 / 52.4
fs          51.6 / 51.6      52.5 / 52.5
ss_cold_hv  51.0 / 51.0      51.9 / 51.9
==========  ===============  ===============

The PFD must therefore drive about 54 fF on each of UP and DN. A hand
calculation takes the kit's oxide (toxo 2.24 nm NMOS and 1.97 nm PMOS, about 15.4 and
17.5 fF/um2) and overlap (0.31 fF/um a side). The gates of the first inverter
give 19.5 fF and those of the C-side inverter 29.8 fF when fully inverted, the
pass gate's channel about 6.6 fF, and the extracted wiring of UP and of the
node behind the pass gate 9.5 and 8.8 fF. That is 74 fF if every gate were
inverted over the whole swing and about 58 fF if each inverter's gates count
at two thirds, as an inverter's NMOS and PMOS are each on for part of it. The
bench's 51 to 54 fF is within 12 % of the second figure, so a doubled or
missing part would show.

How the layout lost the reset pulse
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the floorplan (14b7c36), the composite joined every part by Metal4
tracks across a cell of 193 x 11.4 um, and a single 200 ps UP pulse moved
0.01 fC at ss_cold, where the schematic moved 8.76 fC, while branch_charge read
+6.79 fC at ff_cold. Scratch reruns of that commit's extracted netlists with
ngspice, one change to cp_branch at a time, show two causes. (A) is one cycle
of identical 200 ps UP and DN pulses at ff_cold, (B) one 200 ps UP pulse at
ss_cold, both in fC over the period of the pulse. A coupling moved to ground
became one capacitor of the same value from each of its nets to VSS:

==========================================================  ======  ======
Change to the extracted cp_branch                           (A)     (B)
==========================================================  ======  ======
none                                                        6.79    0.01
every coupling moved to ground                              -1.30   -0.00
couplings among the drive and gate nets moved to ground     -1.53   0.01
only those between the UP and the DN path                   4.40    0.02
only those within one path                                  -0.54   0.00
couplings to VLP and VHN moved to ground                    6.57
couplings to SP and SN moved to ground                      7.12
couplings to the bias nets moved to ground                  6.65
couplings to OUT and OUTB moved to ground                   6.75
every resistor shorted (1 mohm)                             8.68    0.15
schematic                                                   0.52    8.76
schematic with the 14 nets' extracted capacitance to VSS    -0.86   0.07
==========================================================  ======  ======

The drive and gate nets (UP, DN, TU, CU, TD, CD, GU, GUB, GD, GDB and the two
inner nets of each cp_drive) carried 23 to 76 fF each. At ff_cold their
couplings set the charge: moving them to ground takes (A) from 6.79 to
-1.53 fC, and nothing else moves it by more than 0.33 fC. The couplings
within one path (a drive net beside its complement) weigh more than those
between the paths. At ss_cold the load itself swallows the pulse: with the
same capacitance lumped to VSS on the schematic, (B) falls from 8.76 to
0.07 fC, and moving the couplings to ground gives nothing back. Shorting every
resistor makes (A) worse, so resistance is not a cause.

Floorplan
~~~~~~~~~

The floorplan of cells/cp_branch.yaml puts the sources, the UP pair, its gate
buffers and its drive in the top row and the sinks, the DN pair, its buffers
and its drive below (doc/composites.rst). twinpump/wiring.py reads the wiring
capacitance of each net and the coupling between the paths from the extracted
netlist (``make wiring``, run by ``make test`` after the sign-off), and the
figures below come from the extracted netlist of each step in fF:

==============================================  ====  ====  ====  ====  ====  ====  ====  ====  ==========
Layout                                          TU    CU    TD    CD    GU    GUB   GD    GDB   UP to DN
==============================================  ====  ====  ====  ====  ====  ====  ====  ====  ==========
one row, tracks across the cell (14b7c36)       68.2  76.0  75.7  58.5  58.9  58.9  22.6  22.7  27.4
two rows, tracks from the bottom of each row    29.0  30.7  30.7  35.9  23.3  20.8  18.7  14.2  under 0.05
tracks nearest the landings                     25.0  22.5  25.0  26.3  15.3  14.5  16.0  13.7  0.11
NMOS gate buffers beside the ring's edge        24.5  23.4  25.1  26.3  12.6  12.3  16.0  13.7  0.07
gate buffers resized (40c8a91)                  23.4  24.7  23.9  25.8  12.9  11.3  17.8  11.6  0.06
stages and the smaller drive (this commit)      17.2  16.0  17.0  17.6  9.4   9.1   11.4  9.4   0.05
==============================================  ====  ====  ====  ====  ====  ====  ====  ====  ==========

No net of one path couples more than 0.05 fF to a net of the other (GU to GDB),
against the 1 fF aimed at. With the stages and the smaller drive of this
commit, GU, GUB and GDB carry 9.1 to 9.4 fF of wiring and meet the 10 fF aimed
at, but GD carries 11.4 fF and the four drive outputs 16.0 to 17.6 fF, and GD
carries 1.25 times GUB's against 1.2. These two targets are still missed, and
the miss is written in R26's row of signoff/pending. With the drive of 40c8a91
most of the wiring lay in the tiles themselves (cp_drive extracted on its own
carried 18.3 fF on T, and a tile of 16 um in 8 fingers 3.6 fF from its drain
to its source). With the smaller tiles the drive outputs still cross four
columns and the Metal4 tracks between them, and T and C run side by side in
every stage of cp_drive, so their coupling (about 4 fF) counts twice as they
swing apart.

The wiring figures were held once against a hand count of net MID, which
runs from the replica PMOS up a Metal5 spine of 12.86 x 0.30 um to the replica
NMOS. Its shapes were traced in the extracted GDS with KLayout, layer by layer,
and counted with the area, perimeter and sidewall capacitances of the kit's
Magic extraction file (Metal5, for example, 7.136 aF/um2 and 27.527 aF/um, so
the spine alone comes to 12.86 x (0.30 x 7.136 + 2 x 27.527) = 736 aF). The
lone wire gives 2.29 fF and the sidewall to its neighbours 4.24 fF, mostly its
Metal1 fingers 0.25 um from those of RP and RN, so 6.53 fF against the 6.14 fF
that twinpump.wiring reads, 6 % high. The count leaves out the fringe that a
near neighbour takes off the substrate, and a doubled sidewall or a missed
layer would have shown as 10 fF or more. The scratch scripts of that count are
not committed.

Sizing the gate buffers
~~~~~~~~~~~~~~~~~~~~~~~

With the first floorplan, a single 200 ps pulse at ss_cold moved 0.82 (UP)
and 0.64 (DN) of I x 200 ps. Removing the extracted capacitance of one group of
nets at a time from that netlist showed where the charge still went: GD and
GDB took the DN pulse to 0.84, SN to 0.74 and VHN to 0.71, while TD and CD
gave 0.01. On the UP side GU and GUB took it to 0.95, and TU and CU gave
nothing. So the drives are strong enough now, and the pair gates are where the
wiring still costs. GD rises through the PMOS from VHN, whose gate swings to
VSS from a source at about 0.8 V at ss_cold, and its edge is the slowest of
the four.

The gate buffers were then resized by scaling the widths of the extracted
devices in the same netlists (a DN pulse at ss_cold and ff_cold, the cycle of
branch_charge at fs, ss_hot, ff_cold and ss_cold_hv) and drawn again. The PMOS
that turns GD on went from 16 to 28 um, the one that turns GDB back on from
16 to 8 um, and the NMOS that turns GU on from 8 to 12 um. Each step was
checked on a fresh extraction at eight corners: with 24 and 12 um on the DN
side, branch_charge read up to 2.32 fC (fs), with 30 and 8 um on the DN side
and 10 um on the UP side it read down to -1.47 fC (ss_cold) with UP at 0.866
(ss_hot), and the sizes of 40c8a91 centred it at 0.12 to 1.20 fC.

Sizing the drive
~~~~~~~~~~~~~~~~

The drive and gate buffers of 40c8a91 held 33 um2 of gate a branch in
278.2 um2 of parts, four times over the 550 um2 line of cp_quad. The devices of
one stage now share their diffusion and the columns of cp_drive are given in
its floorplan (doc/composites.rst), and the sizes were found on the extracted
layout. Scratch runs scaled the widths of the extracted devices of the
netlist of 40c8a91, and later of each new draw, one group at a time, with the
wiring left as drawn (scratch scripts, not committed). Halving every drive
and buffer device held a 200 ps pulse only where the wiring was halved as
well: UP moved 7.98 fC and DN -4.50 fC at ss_cold with the old wiring, and
9.22 and -9.70 fC with half of it. The stages did not halve the wiring (the
table of Floorplan), so each size below was drawn, extracted by ``signoff run
--only drc,lvs,pex`` and run as a single 200 ps pulse of each side at every
corner. The fractions are of I x 200 ps with each corner's pump current, and
both is one cycle of identical UP and DN pulses:

.. list-table::
   :header-rows: 1

   * - Draw
     - Gate (um2)
     - Parts (um2)
     - Density
     - UP, worst (corner)
     - DN, worst (corner)
     - both (fC)
   * - every device about halved, stages of two, columns stacked as before
     - 16.89
     - 202.1
     - 0.084
     - not run
     - not run
     - not run
   * - the same devices, buffers of one well in one stage, cp_drive's columns given
     - 16.89
     - 142.7
     - 0.118
     - 0.65 (ss_cold)
     - 0.76 (ss_cold)
     - -1.77 to -0.50
   * - the UP level PMOS at 7.65 um instead of 2.55
     - 18.21
     - 148.5
     - 0.123
     - 0.53 (ss_cold)
     - 0.75 (ss_cold)
     - -2.58 to -1.07
   * - output inverters skewed, first inverter 3 and 4 um, level PMOS back at 2.55 um, the NMOS that turns GU on 9.5 um
     - 17.12
     - 149.5
     - 0.115
     - 0.99 (ff_hot)
     - 1.02 (ff_hot)
     - -0.60 to 0.86
   * - first PMOS and pass PMOS in 1 um fingers, true PMOS 6.75 um
     - 16.77
     - 133.9
     - 0.125
     - 1.03 (ff_hot)
     - 1.01 (ff_hot)
     - 0.11 to 1.26
   * - the NMOS that turns GU on 6.6 um, its partner 4.4 um (2.55 um fingers)
     - 16.47
     - 131.8
     - 0.125
     - 0.98 (ff_cold)
     - 1.01 (ff_hot)
     - -0.86 to 0.64
   * - the same with 2.6 um fingers in the four-device stages (e74206a)
     - 16.52
     - 132.1
     - 0.125
     - 0.98 (ff_cold)
     - 1.01 (ff_hot)
     - -1.02 to 0.63
   * - the same with the arrays' rows at M2.e's spaces (this commit)
     - 16.52
     - 132.1
     - 0.125
     - 0.99 (ff_cold)
     - 1.01 (ff_hot)
     - -0.80 to 0.70

The first rows lost the pulse at ss_cold (0.65 of I x 200 ps for UP), and a
wider PMOS to VLP made it worse. Scaling one group of extracted devices at a
time in the second draw showed why: at ss_cold, doubling the NMOS that turns GU
on took UP from 5.04 to 6.69 fC, doubling T's PMOS to 6.42 fC and the first
NMOS to 6.24 fC, while doubling T's NMOS took it to 3.46 fC and C's PMOS to
4.03 fC, and halving the latch moved nothing. The charge of a pulse is set by
the difference between the delay of its on edge and that of its off edge, not
by the speed of either, and every device on the on path of both sides (T
rising, C falling) speeds the on edge while its partner slows the off edge. So
the output inverters were skewed rather than enlarged, and the drive now
stretches a pulse instead of eating it. The last steps took area and centred
branch_charge. With 2.6 um fingers, the four-device stages keep the 240 nm of
M2.e between their bars and the buses of their gate strips. The last row
moved only the buses of the arrays (doc/layout_checks.rst, wide_space), and
its full benches are those of After extraction, above.

Not run
-------

- The crossing corners, and supplies other than each corner's own.
- The VBP loop's phase margin after extraction, and any committed bench for
  it (quad_biasloop). Its margin on the schematic comes from the scratch deck
  of Pulse trains. Start-up from VBP at either rail is not run either, as the
  branch benches start from an operating point.
- Trains of pulses of other widths than 200 ps, and trains on the schematic in
  a committed bench.
- Rail droop with four phases at 600 MHz, which needs cp_quad.
- The pulse rows on one phase of cp_quad, which is not built.
- The output conductance of the branch at the range ends with the 8.4 um
  switches (R15). The switch now has less drop to spare at OUT = 0.85 V, and
  the single-ended figure of branch_dc shows the cost, but no bench measures
  the conductance itself.
