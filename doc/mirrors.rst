Current mirrors
===============

The pump takes its currents from matched arrays. mirror_p holds the VBP
reference of the replica leg, the pump source, and the source's trim device on
VTP. mirror_n holds the replica leg and the pump sink, both on VBN. These two
are cp_branch's. quad_p and quad_n are the shared arrays of cp_quad: quad_p
holds the VBP reference and the four phase sources, each with its trim, and
quad_n the replica leg and the four phase sinks. In each array the devices
share their source. Every row ends in one dummy finger tied to the rail, and
the array is closed by a guard ring on that rail.

Each row is drawn dense. Its Metal2 buses, one for each diffusion net of that
row, run over the fingers, and each contacted diffusion carries a Metal1 strip
over the whole finger width with a Via1 where it crosses its own bus. Gates are
contacted at one end, in a strip that carries the gate net's own bus. A row
with a second gate net (VTP in mirror_p and quad_p) has its second strip at the
other end. The buses over the fingers are 0.39 um wide and 0.3 um apart, the
rail 0.8 um, and the strips' buses 0.4 um. A line over 0.39 um wide must keep
0.24 um from its neighbours where they run side by side for over 1 um (M2.e),
so the stack starts 0.135 um inside the fingers at each strip, and a row whose
top is a strip's bus stands 0.24 um below the next row. The fingers must be at
least as wide as the buses over them plus 0.135 um at each strip, so a row
with six diffusion nets (quad_p) needs 4.52 um fingers. The build stops with
one line naming the cell when a row's fingers are too narrow. Metal3 straps
join each net across the rows.

quad_p uses units of a single finger. Two fingers around one drain then form a
pair, and a trim finger shares its drain with a finger of its own source (the
pair BF in the table, for example). Each phase gets two trim fingers this way,
one in each row at point-symmetric places, which keeps the trim at 2 of 12
fingers and every device centred. The second row of both quad arrays is the
first reversed.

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
   * - quad_p
     - sg13_lv_pmos
     - reference (A), source0 to source3 (B to E), trim0 to trim3 (F to I)
     - 54.6/1.3 um, 45.5/1.3 um and 9.1/1.3 um
     - 1 finger of 4.55 um
     - D AA BB CC DD EE BF CG AA DH EI BB CC DD EE AA D, and reversed
     - ntap on VDD
   * - quad_n
     - sg13_lv_nmos
     - leg (A), sink0 to sink3 (B to E)
     - 18.2/3.64 um each
     - 2 fingers of 4.55 um
     - D ABCDE D, D EDCBA D
     - ptap on VSS

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports, in netlist order
   * - mirror_p
     - RP, SP, VBP, VTP, VDD
   * - mirror_n
     - RN, SN, VBN, VSS
   * - quad_p
     - RP, SP0, SP1, SP2, SP3, VBP, VTP, VDD
   * - quad_n
     - RN, SN0, SN1, SN2, SN3, VBN, VSS

The unit size of quad_p and quad_n is a YAML value, and will move once quad_mc
measures the four-phase pump itself.

Unit sizes of the quad arrays
-----------------------------

cp_quad's arrays are sized from quad_sigma, in which the common-mode loop takes
the shared reference and leg out of each phase's mismatch, so that a phase
reads about sqrt(3/8), or 0.61, of the sigma of a branch built from the same
devices (design review R17). quad_mc does not exist yet, so we sized the units
in cp_branch. W/L was kept and the gate area cut with the length: the PMOS
reference 54.6/1.3 um and each source 45.5/1.3 um plus a 9.1/1.3 um trim
(12 fingers of 4.55 um a device), and the NMOS leg and each sink 18.2/3.64 um
(4 fingers of 4.55 um). The fingers are as narrow as the six drain buses of
each row allow.

The runs were made on a scratch copy of the cells in which only mirror_p,
mirror_n and cp_bias's IREF diode were changed, with ``signoff sim
signoff/twinpump.toml branch_mc --schematic`` (300 samples, and the 40 CI
seeds) and ``branch_dc --schematic`` at the seven corners, signoff 1.6c and
ngspice-45. The set of the third review round, with the NMOS at 20/4 um, is
given too. Its IREF diode of 10.52/4 um left the sink at 1.90 times the
diode's W/L instead of 2.08, and the pump current fell to 44.8 to 46.4 uA, so
in our set the diode keeps today's ratio (8.74/3.64 um).

.. list-table::
   :header-rows: 1

   * - Set
     - Mirror gate a branch (um2)
     - Sigma ss_cold, 300 / 40 (%)
     - Sigma ff_cold, 300 / 40 (%)
     - branch_dc at ss_hot (%)
     - Pump current (uA)
   * - cp_branch today (84/2, 70/2 + 14/2, 30/6 um)
     - 696
     - 0.480 / 0.628
     - 0.492 / 0.655
     - 0.821
     - 49.08 to 51.17
   * - NMOS 20/4 um, diode 10.52/4 um
     - 302
     - not measured (3 of 300 failed; 0.769 over 297) / 0.826
     - 0.785 / 0.823
     - 0.900
     - 44.79 to 46.42, ss_cold not converged
   * - NMOS 18.2/3.64 um, diode 8.74/3.64 um (quad_p, quad_n)
     - 274
     - not measured (2 of 300 failed; 0.783 over 298) / 0.842
     - 0.800 / 0.844
     - 1.011
     - 49.24 to 50.97, ss_cold not converged

When this table was made, ngspice found no operating point at the smaller
units for branch_dc at ss_cold, nor for two or three of the 300 Monte Carlo
samples there, which signoff then left not measured. The sigmas over the samples that did
converge are our own count from the run logs (the sample standard deviation),
which gives signoff's figure to four places on every run where signoff printed
one. The failures started at the first operating point, which gmin and source
stepping did not reach, so the bias of cp_bias at these units did not solve
there as built. cp_bias was not resized with the arrays (its VLP stack source,
for one, stays at L 2 um on VBP while the sources moved to 1.3 um). By 64a423d
the same copy solved at ss_cold, and with the enlarged rail amplifiers of
cp_bias (doc/branch.rst, Operating point) it solves branch_dc at ss_cold and
all 300 samples of branch_mc there with no more than dynamic gmin stepping
(doc/crossings.rst). With the sqrt(3/8) of R17, a branch sigma of 0.84 % puts a
phase of cp_quad near 0.5 %, half the 1.0 % limit.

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
ss_hot     0.481  -2.21     1.58      4.29      6.51    0.162
ff_cold    0.403  -1.20     3.87      7.82      9.01    0.113
ff_hot     0.407  -1.07     2.74      5.50      6.56    0.160
sf         0.458  -2.04     2.29      5.61      7.65    0.134
fs         0.422  -1.40     2.97      6.32      7.72    0.133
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
ff_hot     0.410  2.00      1.34      0.35      -1.65   0.643
sf         0.479  1.58      0.64      -0.94     -2.52   0.435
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
0.49 % that ``make mc`` gave for the whole branch with the 20/0.13 um switches
of 2096efe. With the 8.4/0.13 um switches it gave 0.56 and 0.57 %, and with
the enlarged rail amplifiers of cp_bias it gives 0.59 and 0.60 %
(doc/branch.rst), so the switches add to the sigma.

Not run
-------

These were not run:

- Monte Carlo on the extracted netlists, and at any corner other than tt,
  ss_cold and ff_cold
- supplies other than each corner's own, except that mirror_dc runs once at
  each crossing of doc/crossings.rst
- DRC and LVS, which are not part of ``signoff sim`` (``make test`` runs them)
