Current mirrors
===============

The pump takes its currents from two matched arrays. mirror_p holds the VBP
reference of the replica leg, the pump source, and the source's trim device on
VTP. mirror_n holds the replica leg and the pump sink, both on VBN. In each
array the devices share their source, and each is split into units of two
fingers. The rows are written out in mirror_p so that every device is point
symmetric about the middle of the array, and mirror_n uses ABBA over BAAB. Every
row ends in one dummy finger tied to the rail, and the array is closed by a
guard ring on that rail.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Matched devices
     - Size of each
     - Unit
     - Rows
     - Ring
   * - mirror_p
     - sg13_lv_pmos
     - reference (A), source (B) and trim (T)
     - 84/2 um, 70/2 um and 14/2 um
     - 2 fingers of 3.5 um
     - D ABABATBABABA D, D ABABABTABABA D
     - ntap on VDD
   * - mirror_n
     - sg13_lv_nmos
     - leg (A), sink (B)
     - 30/6 um each
     - 2 fingers of 3.75 um
     - D ABBA D, D BAAB D
     - ptap on VSS

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports, in netlist order
   * - mirror_p
     - RP, SP, VBP, VTP, VDD
   * - mirror_n
     - RN, SN, VBN, VSS

Testbench
---------

benches/mirror_dc.sp characterises both arrays at DC. mirror_n's leg is tied
as a diode and fed with 50 uA, and the sink's output is swept from 0.35 to
0.85 V in 5 mV steps. For mirror_p the bench ties RP and VTP to VBP, draws
50 uA out of that node and sweeps the source's output over the same range, so
source and trim together face the reference. Every figure is relative to the 50 uA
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

The tables below come from signoff 1.6c running ngspice-45 with the kit's
models at the seven corners, on the cells of this commit. The extracted tables
come from ``signoff sim signoff/twinpump.toml mirror_dc``, which simulates the
Magic RC extraction of the drawn GDS, and the schematic tables from the same
command with ``--schematic``. Errors and changes are in %, VGS in V and output
resistance in Mohm.

Sink (mirror_n), extracted:

=========  =====  ========  ========  ========  ======  ======
Corner     VGS    at 0.35   at 0.6    at 0.85   change  Rout
=========  =====  ========  ========  ========  ======  ======
tt         0.440  -1.72     2.63      5.96      7.68    0.134
ss_cold    0.474  -2.64     2.30      6.15      8.79    0.116
ss_hot     0.481  -2.22     1.57      4.29      6.51    0.162
ff_cold    0.403  -1.20     3.87      7.82      9.01    0.113
ff_hot     0.407  -1.07     2.74      5.50      6.56    0.160
sf         0.458  -2.04     2.29      5.61      7.65    0.134
fs         0.422  -1.40     2.96      6.32      7.72    0.133
=========  =====  ========  ========  ========  ======  ======

Sink (mirror_n), schematic:

=========  =====  ========  ========  ========  ======  ======
Corner     VGS    at 0.35   at 0.6    at 0.85   change  Rout
=========  =====  ========  ========  ========  ======  ======
tt         0.439  -1.70     2.64      5.97      7.68    0.134
ss_cold    0.474  -2.62     2.32      6.16      8.78    0.116
ss_hot     0.480  -2.20     1.58      4.30      6.49    0.163
ff_cold    0.402  -1.18     3.88      7.83      9.01    0.114
ff_hot     0.406  -1.05     2.75      5.50      6.55    0.160
sf         0.457  -2.02     2.30      5.62      7.64    0.134
fs         0.421  -1.39     2.98      6.33      7.72    0.133
=========  =====  ========  ========  ========  ======  ======

Source (mirror_p), extracted:

=========  =====  ========  ========  ========  ======  ======
Corner     VSG    at 0.35   at 0.6    at 0.85   change  Rout
=========  =====  ========  ========  ========  ======  ======
tt         0.504  1.42      0.49      -1.09     -2.51   0.437
ss_cold    0.566  0.81      -0.54     -3.30     -4.11   0.289
ss_hot     0.513  0.81      -0.16     -3.00     -3.80   0.393
ff_cold    0.469  2.34      1.40      0.01      -2.34   0.451
ff_hot     0.410  2.00      1.34      0.34      -1.65   0.643
sf         0.479  1.58      0.64      -0.95     -2.52   0.435
fs         0.528  1.29      0.35      -1.22     -2.51   0.438
=========  =====  ========  ========  ========  ======  ======

Source (mirror_p), schematic:

=========  =====  ========  ========  ========  ======  ======
Corner     VSG    at 0.35   at 0.6    at 0.85   change  Rout
=========  =====  ========  ========  ========  ======  ======
tt         0.503  1.42      0.49      -1.09     -2.51   0.437
ss_cold    0.565  0.81      -0.53     -3.29     -4.10   0.290
ss_hot     0.512  0.81      -0.16     -2.97     -3.77   0.394
ff_cold    0.469  2.34      1.40      0.01      -2.33   0.452
ff_hot     0.410  1.99      1.34      0.35      -1.65   0.644
sf         0.478  1.57      0.64      -0.94     -2.51   0.436
fs         0.528  1.29      0.35      -1.21     -2.50   0.439
=========  =====  ========  ========  ========  ======  ======

The extracted arrays differ from the schematic by at most 0.03 points of error
and about 1 mV of VGS, so the arrays lose nothing to their own routing.

Note that the source's error at OUT = 0.6 V turns negative at ss_cold and
ss_hot. VDD is 1.08 V there, so the source has only 0.48 V across it, less
than the reference's VSG.

Mismatch
~~~~~~~~

We ran 40 samples of the kit's mismatch models on the schematic with
``signoff sim signoff/twinpump.toml mirror_dc --schematic --samples 40`` at tt,
ss_cold and ff_cold. Sample n runs with seed n, so the runs repeat. The sigma
is that of the signed error at OUT = 0.6 V, in %.

=========  ===========  =============  ===========  =============
Corner     Sink mean    Sink sigma     Source mean  Source sigma
=========  ===========  =============  ===========  =============
tt         2.63         0.33           0.48         0.27
ss_cold    2.30         0.40           -0.55        0.30
ff_cold    3.87         0.42           1.39         0.31
=========  ===========  =============  ===========  =============

A 40-sample sigma scatters by about 11 %, so these are estimates.

Hand check
----------

The slope at 0.6 V and the error at 0.6 V are two separate readings of the
same curve, so they must agree through the channel-length modulation estimate.
Treating the output characteristic as a straight line with Early voltage
V_E = I_ref x Rout, its current exceeds the reference by (V_DS - V_DS,ref)/V_E,
where the reference device sits at its own VGS.

For the sink at tt (schematic) we have VGS = 0.439 V and Rout = 0.134 Mohm, so
V_E = 50 uA x 0.134 Mohm = 6.7 V. The sink sits at V_DS = OUT.

=========  ====================================  ===========  =====
OUT        Calculation                           Estimate     Bench
=========  ====================================  ===========  =====
0.35 V     (0.350 - 0.439) / 6.7 V               -1.33 %      -1.70
0.6 V      (0.600 - 0.439) / 6.7 V               +2.40 %      +2.64
0.85 V     (0.850 - 0.439) / 6.7 V               +6.13 %      +5.97
=========  ====================================  ===========  =====

For the source at tt we have VSG = 0.503 V and Rout = 0.437 Mohm, so
V_E = 21.9 V, and the source sees V_SD = 1.2 V - OUT.

=========  ====================================  ===========  =====
OUT        Calculation                           Estimate     Bench
=========  ====================================  ===========  =====
0.35 V     (0.85 - 0.503) / 21.9 V               +1.58 %      +1.42
0.6 V      (0.60 - 0.503) / 21.9 V               +0.44 %      +0.49
0.85 V     (0.35 - 0.503) / 21.9 V               -0.70 %      -1.09
=========  ====================================  ===========  =====

Signs and magnitudes agree, and a factor of 2 in Rout or a swapped sign in
either mirror would stand out. The remaining differences follow from the output
conductance not being constant, most of all for the source at OUT = 0.85 V,
which has only 0.35 V across it.

The mismatch sigma can be read against Pelgrom's law with the kit's
coefficients (3.9 mV um and 0.5 % um for sg13_lv_nmos, 2.2 mV um and 0.33 % um
for sg13_lv_pmos), taking sqrt(2) for the pair. For the sink pair (180 um2
each) the threshold term is 1.41 x 3.9 / 13.4 = 0.41 mV and the current-factor
term 0.05 %, so the bench's 0.33 % at tt implies a gm/Id of about 7.8 /V, as
expected of a 6 um device in strong inversion. For the source pair (168 um2)
the terms are 0.24 mV and 0.04 %, and 0.27 % implies about 11 /V, moderate
inversion. We did not read gm/Id from an operating point for these sizes.

What this means for the pump
----------------------------

With the leg on the same VBN as the sink, the sink error in the tables is that
of a plain mirror, which the pump never uses. In cp_branch the replica holds
the leg at the sink's drain voltage at the common mode, and what is left over
the output range is the slope of each side, which the steering switches cut as
cascodes. doc/branch.rst gives the branch figures.

The sink pair's sigma of 0.40 to 0.42 % at the cold corners and the source
pair's 0.30 to 0.31 % add in quadrature to about 0.52 %, close to the 0.48 to
0.49 % that ``make mc`` gives for the whole branch.

Not run
-------

These were not run:

- Monte Carlo on the extracted netlists, and at any corner other than tt,
  ss_cold and ff_cold
- the crossing corners, and supplies other than each corner's own
- DRC and LVS, which are not part of ``signoff sim`` (``make test`` runs them)
