Crossings
=========

Each of the seven corners of the sign-off pairs a MOS corner with one supply,
one temperature and one passive corner. The specification's ranges (1.08 to
1.32 V, -40 to 125 C) also allow the crossings below, and each block's
shortest bench is run once at every one of them before the corners count as
closed. For cp_branch with cp_bias these are branch_dc, branch_charge,
branch_pulse and bias_startup, and for the mirrors mirror_dc.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Supply (V)
     - Temperature (C)
     - Passives
     - Against
   * - ss_cold_hv
     - ss
     - 1.32
     - -40
     - wcs
     - ss_cold on the high supply
   * - ff_hot_lv
     - ff
     - 1.08
     - 125
     - bcs
     - ff_hot on the low supply
   * - sf_cold_lv, sf_hot_lv
     - sf
     - 1.08
     - -40, 125
     - typ
     - sf at both ends of temperature on the low supply
   * - fs_cold_lv, fs_hot_lv
     - fs
     - 1.08
     - -40, 125
     - typ
     - the same for fs
   * - ss_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs
     - ss_cold with the opposite passives
   * - ff_hot_wcs
     - ff
     - 1.32
     - 125
     - wcs
     - ff_hot with the opposite passives

The crossings are [[corner]] entries of signoff/crossings.toml, which
includes signoff/twinpump.toml, so no locked corner or limit changes.
ss_cold_hv is the exception. It is a corner of signoff/twinpump.toml itself,
because cp_bias lost its operating point there (below), and so ``make test``
holds every row at it.

Running the study
-----------------

``make crossings`` runs ``python3 -m twinpump.crossings``. For each crossing it
runs ``signoff sim signoff/crossings.toml mirror_dc branch_dc branch_charge
branch_pulse bias_startup --schematic --corner NAME`` in build/crossings/NAME,
all crossings at once on the machine's cores with one ngspice thread each.
signoff judges every row. The script reads signoff's closing line for each row
(its verdict and the worst value it found) and the figures that mirror_dc
prints, and writes doc/crossings_table.rst. It stops with one line that names
the bench and the crossing when a row was not measured, when signoff sim did
not reach its closing line, or when mirror_dc printed nothing or a figure that
is not a number. The rows of the Monte Carlo benches are left out, because the
study is one run a crossing.

Results
-------

.. include:: crossings_table.rst

cp_branch holds its specification rows at every crossing: branch_mismatch at
0.07 to 0.86 % (fs_hot_lv the worst), branch_current at 48.44 (fs_cold_lv) to
50.36 uA (ff_hot_wcs) and branch_charge at -0.20 to 0.29 fC. Our own rows
fare as at the seven corners. pulse_t0, pulse_fraction and pulse_slope miss at
the crossings as they do at the slow corners, and stay on signoff/pending with
the reasons given there. Two of our rows that hold at the seven corners miss
at one crossing each, pulse_t0_skew and the stretch row bias_mid:

- pulse_t0_skew reads 10.39 ps at sf_hot_lv against its 10 ps (1.2 to 7.0 ps
  at the seven corners). UP's t0 is 39.0 ps there and DN's 28.6 ps. UP
  leads DN in the same way at sf (5.4 ps) and ss_hot (6.8 ps).
- bias_mid reads 11.8 mV at fs_hot_lv against its 10 mV (2.0 to 7.5 mV at the
  seven corners, ss_hot the worst). MID sits above VCM by the offset of the
  VBP amplifier. With slow PMOS at 125 C and 1.08 V, VBP sits at 0.59 V, so
  the input device on the VBP side keeps 0.18 V from drain to source against
  a saturation voltage of 0.15 V, and the amplifier's gain falls (0.21 V
  against 0.15 V at ss_hot, 0.36 V against 0.11 V at tt, from scratch
  operating points on the cells of this commit). The one state is still the
  right one there (start_spread_mv reads 0.001 mV), and branch_mismatch at
  fs_hot_lv is 0.86 %.

Neither is mended yet. Both are named with these figures in the row
``unbuilt:study:crossings`` of signoff/pending, which stays open for cp_quad
too, and no crossing other than ss_cold_hv is kept as a corner.

The mirrors' figures at the crossings lie within their spread over the seven
corners (doc/mirrors.rst, schematic tables). At OUT = 0.85 V the sink's error
is 4.6 to 7.4 % against 4.3 to 7.8 %, and the source's -3.3 to 0.3 % against
-3.3 to 0.4 %.

cp_bias at ss_cold_hv
---------------------

At 64a423d branch_dc gave no value at ss_cold_hv. During the null search at
OUT = 0.6 V the operating point with VTP = VBP + 25 mV diverged, every node of
cp_bias read NaN and ngspice reported trouble at IREF, and at 0.85 V the search
ended 0.053 uA from the null, so the bench printed mismatch_pct = 100 and the
run was void. 35 of its 211 operating points needed more than dynamic gmin
stepping, against 11 at fs_cold_lv, one at ff_hot_lv and none at the other
crossings. The transient start-up of bias_startup showed one state there, so
the solver had lost it. The cause was in the rail buffers of cp_bias, and the
mend is given in doc/branch.rst (Operating point). With it, none of the
operating points of branch_dc at any crossing needs more than dynamic gmin
stepping.

The same failure had been seen with the quad units (doc/mirrors.rst): on a
scratch copy with mirror_p at 54.6/1.3 um reference and 45.5/1.3 um sources
with 9.1/1.3 um trims, mirror_n at 18.2/3.64 um and the IREF diode at
8.74/3.64 um, cp_bias found no operating point at ss_cold in branch_dc, nor in
two or three of the 300 samples of branch_mc there. At 64a423d that copy
already solved, as the drive and rails had changed since: branch_dc at ss_cold
was measured, and all 300 samples of branch_mc at ss_cold solved (sigma
0.782 %), four of them only by source stepping. With the mended cp_bias the
same copy solves branch_dc at ss_cold (0.85 % mismatch, 54.3 to 54.9 uA) and
all 300 samples, none needing more than dynamic gmin stepping, with a sigma of
0.738 %. These runs were ``signoff sim signoff/twinpump.toml branch_dc
bias_startup --schematic --corner ss_cold`` and ``branch_mc --schematic
--corner ss_cold --samples 300`` on the scratch copy, which is not committed.
Its bias_start reads 0.001 mV at ss_cold.
