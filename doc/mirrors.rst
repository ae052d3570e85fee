Current mirrors
===============

The pump takes its currents from two matched arrays. mirror_p holds the VBP
reference and one pump source, and mirror_n holds the VBN diode and one pump
sink. In each array the two devices share gate and source, and each is split
into four units of two fingers. The units sit in two rows, ABBA above BAAB, so
both devices have their centroid at the middle of the array. Every row ends in
one dummy finger tied to the rail, and the whole array is closed by a guard
ring on that rail.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Matched devices
     - Size of each
     - Unit
     - Rows
     - Ring
     - Drawn size
   * - mirror_p
     - sg13_lv_pmos
     - reference (REF), source (OUT)
     - 75/2 um
     - 2 fingers of 9.375 um
     - D ABBA D, D BAAB D
     - ntap on VDD
     - 27.0 x 29.3 um
   * - mirror_n
     - sg13_lv_nmos
     - diode (VBN), sink (OUT)
     - 40/3 um
     - 2 fingers of 5 um
     - D ABBA D, D BAAB D
     - ptap on VSS
     - 36.4 x 20.0 um

mirror_p keeps REF and VBP apart because in the pump an amplifier sets VBP from
the replica branch, so the reference is not diode-connected inside the cell.
mirror_n ties the diode's drain to VBN inside the cell.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports, in netlist order
   * - mirror_p
     - REF, OUT, VBP, VDD
   * - mirror_n
     - VBN, OUT, VSS

Testbench
---------

benches/mirror_dc.sp characterises both arrays at DC. The NMOS diode is fed
with 50 uA and the sink's OUT is swept from 0.35 to 0.85 V in 5 mV steps. For
mirror_p the bench wires REF to VBP, draws 50 uA out of that node and sweeps
the source's OUT over the same range. Every figure is relative to the 50 uA
reference.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - sink_error_035_pct, _060_, _085_
     - sink current against the reference at OUT = 0.35, 0.6 and 0.85 V, minus 1, in %
   * - sink_change_pct
     - sink current at 0.85 V minus that at 0.35 V, in % of the reference
   * - sink_diode_vgs_v
     - VGS of the diode (VBN)
   * - sink_rout_mohm
     - 1/(dI/dV) of the sink at OUT = 0.6 V
   * - source_error_035_pct, _060_, _085_
     - the same for the source
   * - source_change_pct
     - the same for the source, negative because the source loses current as OUT rises
   * - source_diode_vsg_v
     - VDD minus VBP
   * - source_rout_mohm
     - 1/(-dI/dV) of the source at OUT = 0.6 V

The bench is not tied to a spec row, so ``signoff run`` does not run it. It
runs only through ``signoff sim``.

Results
-------

The tables below come from signoff 1.6c (as ``signoff --version`` reports
it, because ``signoff sim`` prints no version) running ngspice-45 with the
kit's models at the seven corners of the specification. The extracted tables
come from ``signoff sim -j 2 signoff/twinpump.toml mirror_dc``, which
simulates the Magic RC extraction of the drawn GDS. The schematic tables come
from ``signoff sim -j 2 signoff/twinpump.toml mirror_dc --schematic``. Errors
and changes are in %, VGS in V and output resistance in Mohm.

Sink (mirror_n), extracted:

=========  =====  ========  ========  ========  ======  ======
Corner     VGS    at 0.35   at 0.6    at 0.85   change  Rout
=========  =====  ========  ========  ========  ======  ======
tt         0.348  0.06      7.64      13.77     13.71   0.074
ss_cold    0.405  -2.05     6.55      13.58     15.62   0.065
ss_hot     0.357  -0.21     6.09      11.10     11.31   0.090
ff_cold    0.329  0.82      9.59      16.78     15.96   0.064
ff_hot     0.281  2.14      8.49      13.54     11.40   0.089
sf         0.367  -0.59     6.96      13.07     13.66   0.074
fs         0.330  0.70      8.30      14.46     13.76   0.074
=========  =====  ========  ========  ========  ======  ======

Sink (mirror_n), schematic:

=========  =====  ========  ========  ========  ======  ======
Corner     VGS    at 0.35   at 0.6    at 0.85   change  Rout
=========  =====  ========  ========  ========  ======  ======
tt         0.347  0.09      7.66      13.80     13.71   0.074
ss_cold    0.404  -2.02     6.58      13.61     15.63   0.065
ss_hot     0.356  -0.18     6.11      11.12     11.30   0.090
ff_cold    0.329  0.85      9.63      16.82     15.96   0.064
ff_hot     0.280  2.17      8.51      13.56     11.39   0.089
sf         0.367  -0.56     6.98      13.10     13.66   0.074
fs         0.329  0.73      8.33      14.49     13.76   0.074
=========  =====  ========  ========  ========  ======  ======

Source (mirror_p), extracted:

=========  =====  ========  ========  ========  ======  ======
Corner     VSG    at 0.35   at 0.6    at 0.85   change  Rout
=========  =====  ========  ========  ========  ======  ======
tt         0.520  1.33      0.40      -1.19     -2.53   0.437
ss_cold    0.579  0.73      -0.61     -3.43     -4.16   0.290
ss_hot     0.531  0.73      -0.25     -3.41     -4.14   0.385
ff_cold    0.483  2.22      1.29      -0.10     -2.31   0.456
ff_hot     0.429  1.90      1.24      0.23      -1.67   0.639
sf         0.494  1.48      0.54      -1.06     -2.53   0.435
fs         0.544  1.20      0.27      -1.32     -2.52   0.438
=========  =====  ========  ========  ========  ======  ======

Source (mirror_p), schematic:

=========  =====  ========  ========  ========  ======  ======
Corner     VSG    at 0.35   at 0.6    at 0.85   change  Rout
=========  =====  ========  ========  ========  ======  ======
tt         0.519  1.34      0.40      -1.19     -2.52   0.437
ss_cold    0.578  0.73      -0.60     -3.41     -4.14   0.291
ss_hot     0.530  0.73      -0.24     -3.36     -4.10   0.386
ff_cold    0.483  2.22      1.29      -0.09     -2.31   0.457
ff_hot     0.428  1.90      1.25      0.24      -1.66   0.640
sf         0.494  1.48      0.55      -1.05     -2.53   0.436
fs         0.543  1.20      0.28      -1.31     -2.51   0.439
=========  =====  ========  ========  ========  ======  ======

The extracted arrays differ from the schematic by at most 0.05 points of
error and about 1 mV of VGS. In the extracted netlists the wiring adds at most about 40 ohm between a
port and any device terminal, so the arrays lose nothing to their own routing.

Note that the source's error at OUT = 0.6 V turns negative at ss_cold and
ss_hot. VDD is 1.08 V there, so the source has only 0.48 V across it, less
than the reference's VSG.

Mismatch
~~~~~~~~

We ran 40 samples of the kit's mismatch models on the schematic, with
``signoff sim -j 2 signoff/twinpump.toml mirror_dc --schematic --corner tt
--samples 40`` and the same command with ``--corner ss_cold,ff_cold``.
signoff uses fixed seeds (sample n runs with seed n), so the runs repeat. The
sigma is that of the signed error at OUT = 0.6 V, in %.

=========  ===========  =============  ===========  =============
Corner     Sink mean    Sink sigma     Source mean  Source sigma
=========  ===========  =============  ===========  =============
tt         7.68         0.59           0.39         0.25
ss_cold    6.60         0.72           -0.62        0.28
ff_cold    9.65         0.75           1.28         0.28
=========  ===========  =============  ===========  =============

A 40-sample sigma scatters by about 11 %, so these are estimates.

Hand check
----------

The slope at 0.6 V and the error at 0.6 V are two separate readings of the
same curve, so they must agree through the channel-length modulation estimate.
Treating the output characteristic as a straight line with Early voltage
V_E = I_ref x Rout, its current exceeds the reference by (V_DS - V_DS,ref)/V_E,
where the reference device sits at its own VGS.

For the sink at tt (schematic) we have VGS = 0.3474 V and Rout = 74.1 kohm,
so V_E = 50 uA x 74.1 kohm = 3.71 V. The sink sits at V_DS = OUT.

=========  ====================================  ===========  =====
OUT        Calculation                           Estimate     Bench
=========  ====================================  ===========  =====
0.35 V     (0.350 - 0.3474) / 3.71 V             +0.07 %      +0.09
0.6 V      (0.600 - 0.3474) / 3.71 V             +6.8 %       +7.66
0.85 V     (0.850 - 0.3474) / 3.71 V             +13.6 %      +13.80
=========  ====================================  ===========  =====

For the source at tt we have VSG = 0.519 V and Rout = 0.437 Mohm, so
V_E = 21.9 V, and the source sees V_SD = 1.2 V - OUT.

=========  ====================================  ===========  =====
OUT        Calculation                           Estimate     Bench
=========  ====================================  ===========  =====
0.35 V     (0.85 - 0.519) / 21.9 V               +1.51 %      +1.34
0.6 V      (0.60 - 0.519) / 21.9 V               +0.37 %      +0.40
0.85 V     (0.35 - 0.519) / 21.9 V               -0.77 %      -1.19
=========  ====================================  ===========  =====

Signs and magnitudes agree, and a factor of 2 in Rout or a swapped sign in
either mirror would stand out. The remaining differences follow from the output
conductance not being constant. The sink's gds falls as V_DS rises (its error
grows 7.57 points from 0.35 to 0.6 V and only 6.14 points from 0.6 to 0.85 V),
so the slope at 0.6 V reads low for the lower half. The source at OUT = 0.85 V
has only 0.35 V across it, not far above its saturation voltage, and its gds
rises there.

The mismatch sigma was checked against Pelgrom's law with the kit's
coefficients (3.9 mV um and 0.5 % um for sg13_lv_nmos, 2.2 mV um and 0.33 % um
for sg13_lv_pmos), taking sqrt(2) for the pair. The gm/Id values come from one
operating point of the schematic at tt and OUT = 0.6 V, run with ngspice
directly with the kit's .spiceinit. They are 11.4 /V for a sink unit and
10.0 /V for a source unit.

.. list-table::
   :header-rows: 1

   * - Mirror
     - Gate area
     - Threshold sigma of the pair
     - Threshold term
     - Current-factor term
     - Estimate
     - Bench
   * - sink
     - 120 um2
     - 1.41 x 3.9 / 10.95 = 0.50 mV
     - 0.50 mV x 11.4 /V = 0.57 %
     - 1.41 x 0.5 / 10.95 = 0.065 %
     - 0.58 %
     - 0.59 %
   * - source
     - 150 um2
     - 1.41 x 2.2 / 12.25 = 0.25 mV
     - 0.25 mV x 10.0 /V = 0.25 %
     - 1.41 x 0.33 / 12.25 = 0.038 %
     - 0.26 %
     - 0.25 %

The same operating point gives gds = 3.37 uS for each of the four sink units,
or 13.5 uS in all, which is the bench's 74.1 kohm. The sink's intrinsic gain
gm/gds is only about 45 at L = 3 um, against about 220 for a source unit at
L = 2 um.

What this means for the pump
----------------------------

The sink is the weak side. With its diode at 0.28 to 0.40 V and its drain at
0.6 V, a plain NMOS mirror gives 6 to 10 % more current than its reference at
the common mode, and its current moves by 11 to 16 % over the output range. Its
output resistance of 64 to 90 kohm is an order of magnitude below the 0.7 Mohm
per side that the pump needs at ss_hot. The source is better but still moves
by 1.7 to 4.2 % and has 0.29 to 0.64 Mohm.

Both effects come from the drain voltage, not from matching. This is why the
pump steers through switches that stay saturated and act as cascodes, and why
each reference leg is a replica of a whole branch held at VCM. The replica puts
the reference devices at the same drain voltage as the branch devices at the
common mode, so the 6 to 10 % offset should not reach the branch (branch_dc
will show whether it does). What remains is the slope of
each side about 0.6 V, which the cascodes must cut. The source and the sink
load the same output in parallel, so with equal shares each needs 1.4 Mohm.
At ss_hot that asks the sink's cascode to raise its 90 kohm about 16 times and
the source's 0.39 Mohm about 4 times, before the CMFB resistors load the
output too.

Matching is close to the sizing estimate for a 40/3 um pair (0.74 % at ss
and -40 C). The sink pair's sigma of
0.72 % at ss_cold and 0.75 % at ff_cold takes almost all of the 0.8 % aimed at
for the branch. Adding the source pair's 0.28 % in quadrature gives about
0.8 % at ff_cold, before the branch's own switches count. The sink runs in
moderate inversion (gm/Id of 11.4 /V at tt). A longer sink in strong inversion
would buy margin, at the cost of headroom at OUT = 0.35 V.

Not run
-------

These were not run:

- Monte Carlo on the extracted netlists, and at any corner other than tt,
  ss_cold and ff_cold
- the crossing corners, and supplies other than each corner's own
- any transient, AC or noise analysis
- the arrays with cascodes, steering switches or the replica branch, because
  cp_branch does not exist yet
- DRC and LVS, which are not part of ``signoff sim``
