CI time
=======

The specification asks that CI end within 60 minutes, and a CI machine may have
only two cores, so CPU time is the budget: at most 110 minutes of user plus
system time for everything ``.ci/run`` does once cp_quad's benches are in, and
about 60 for the branch's share (twinpump architecture, Fifth review round).
Each bench is planned as runs times simulated time times the CPU seconds per
simulated nanosecond of the cell, before it is written.

CI runs the short form of each bench, which measures what its rows judge and
no more. ``make characterise`` runs the full forms of benches/full/ beside them
at every corner, and ``python3 -m twinpump.forms`` requires the two to agree
(Forms, below). ``make test`` times each of its stages with GNU time into
build/times/, and ``python3 -m twinpump.ci_time`` prints the stages, the run
seconds of each bench and the time of each planted fault at the end of every
CI. A run is one ngspice process on one core, and signoff runs as many at once
as there are cores, so the summed run seconds of a bench stand for its CPU
time.

Where the time goes
-------------------

Two clean clones of main ran ``HOME=$(mktemp -d) bash .ci/run`` under bash's
``time``, each beside a copy of the shared folder, on a machine of eight cores
on which other simulations ran at the same time. The first is the tree before
the short forms, the second the tree that brought them, restricted to two cores
with ``taskset -c 0,1``:

===========================  ========  =================  =================
Run                          cores     wall               user + system
===========================  ========  =================  =================
730ba95                      6         83 min 7 s         260 min 21 s
2bd9960                      2         23 min 51 s        43 min 2 s
===========================  ========  =================  =================

Both ended with ``SIGNOFF OPEN twinpump (not signed off): 5 passed; open:
spec; not applicable: lef, rebuilt, goals``. At 2bd9960 the run stays within
the specification's 60 minutes on two cores, and the branch's 43 CPU minutes
leave 67 of the 110 for cp_quad. twinpump.ci_time printed the stages of that
run (seconds):

=========  ======  ============
Stage      wall    user + sys
=========  ======  ============
build      7       8
pytest     95      95
klvs       38      37
check      5       5
signoff    1280    2431
=========  ======  ============

The stages add up to 2576 s of CPU against the 2582 s that ``time`` gave for
the whole run, and the installs, which found everything in place, take the
rest. Inside signoff the checks took, by its own count of wall seconds, 12 s
for drc, 9 s for lvs, 11 s for pex, 1190 s for spec and 90 s for the faults.
The run seconds of each bench and fault, summed over their runs, before and
after:

================  ======  =============  =============  ===============================
Bench or fault    runs    730ba95 (s)    2bd9960 (s)    longest run at 2bd9960
================  ======  =============  =============  ===============================
branch_mc         280     1949           1783           13 s (ss_cold, sample 26)
branch_pulse      8       5251           400            61 s (ss_cold)
branch_dc         8       3743           80             12 s (fs)
branch_charge     8       599            51             8 s (ss_cold_hv)
dn_sink_cut       8       4061           135            20 s; 81 s of wall in all
abba_as_aabb      none    16             9              wall seconds of the fault
ring_segment_cut  none    6              4              wall seconds of the fault
================  ======  =============  =============  ===============================

branch_mc is now three quarters of the sign-off. It is the same deck as before,
and each of its 280 samples needs three fresh operating points (Levers).
pytest fell from 409 s to 95 s, because test_slope_against_branch_dc runs the
short branch_pulse and branch_dc on the schematic (20 s in place of 302 s).

The floorplanned cp_branch of 40c8a91 added the row pulse_reset, which reads
the figures that branch_pulse already gives, the fault reset_pulse_lost and the
``make wiring`` stage. A clean clone of it ran on two cores (``taskset -c
0,1``) on an otherwise quiet machine in 26 min 25 s of wall time and
45 min 4 s of user plus system time, exit 0, with the same last line as
above. twinpump.ci_time printed:

================  =======  ============  ===================================
Stage or bench    runs     seconds       longest run
================  =======  ============  ===================================
build             none     5 + 1         wall 7 s
pytest            none     81 + 9        wall 89 s
klvs              none     27 + 4        wall 31 s
check             none     3 + 1         wall 4 s
signoff           none     2542 + 26     wall 1450 s
wiring            none     under 1       wall under 1 s
branch_mc         280      1588          9 s (ss_cold, sample 28)
branch_pulse      8        395           59 s (ss_cold)
branch_dc         8        65            11 s (tt)
branch_charge     8        48            7 s (ss_cold_hv)
reset_pulse_lost  fault    710           364 s of wall in all
dn_sink_cut       fault    120           73 s of wall in all
================  =======  ============  ===================================

The new fault reruns branch_pulse on the patched cells at every corner, and at
710 run seconds it is now the second largest item after branch_mc. The branch
stays within the 60 CPU minutes of its share, with 45 minutes, and leaves 65 of
the 110 for cp_quad.

The smaller drive of f4cf1fc added the wide_space line of ``make check`` and
changed no bench. A clean clone of it ran on two cores (``taskset -c 2,3``) in
30 min 48 s of wall time and 52 min 40 s of user plus system time, exit 0, with
the same last line, while another clean clone ran CI on two other cores and a
characterisation on four more. twinpump.ci_time printed:

================  =======  ============  ===================================
Stage or bench    runs     seconds       longest run
================  =======  ============  ===================================
build             none     6 + 2         wall 8 s
pytest            none     105 + 11      wall 117 s
klvs              none     31 + 4        wall 35 s
check             none     6 + 1         wall 7 s
signoff           none     2953 + 34     wall 1674 s
wiring            none     under 1       wall under 1 s
branch_mc         280      1909          14 s (ss_cold, sample 37)
branch_pulse      8        418           67 s (ss_cold_hv)
branch_dc         8        69            14 s (ss_cold)
branch_charge     8        52            8 s (ss_cold)
reset_pulse_lost  fault    779           402 s of wall in all
dn_sink_cut       fault    123           79 s of wall in all
================  =======  ============  ===================================

The benches took within 10 % of their run seconds at 40c8a91, and branch_mc
20 % more, on a machine that was busier than for that run, so the 7 more CPU
minutes are not shown to come from the cells. The branch stays within the 60
CPU minutes of its share, with 53, and leaves 57 of the 110 for cp_quad.


Forms
-----

The command of ``make characterise`` (``signoff sim signoff/characterise.toml``
with the benches and corners that the Makefile names) ran the short and the
full form of each branch bench at all eight corners on the extracted cells,
with the decks and cells of 2bd9960, and
``python3 -m twinpump.forms build/characterise/spec build/characterise/spec
branch_dc branch_pulse branch_charge`` printed:

=============  =============================================  ===============
Bench          largest difference, short against full         tolerance
=============  =============================================  ===============
branch_dc      0.00016 % of mismatch (fs, 0.45 V)             0.01 %
branch_dc      0.0001 uA of pump current (ss_cold, 0.45 V)    0.01 uA
branch_pulse   0 uA of pump current                           0.01 uA
branch_pulse   0.064 fC (sf, UP 50 ps)                        0.1 fC
branch_charge  0.043 fC (ff_hot)                              0.1 fC
=============  =============================================  ===============

The same command on the cells of f4cf1fc, with the smaller drive, printed
agreement within 0.00019 % of mismatch (ff_hot, 0.6 V) and 0.0001 uA for
branch_dc, 0 uA and 0.039 fC (ss_cold_hv, DN 100 ps) for branch_pulse, and
0.031 fC (ff_cold) for branch_charge.

The full form of branch_dc is the deck that CI ran before 2bd9960, with a fresh
operating point at each of seven output voltages and the trim null searched in
24 steps at each, so its figures are also the old ones. The worst mismatch
over the range, which branch_mismatch judges, agrees within 0.00015 % at all
eight corners (1.27318 against 1.27331 % at ss_hot), and it agrees with the
clean-clone CI of 730ba95 within 0.00015 % as well.

The full forms of branch_pulse and branch_charge take the same single cycles
with a 1 ps step and three more periods, so they show what the 5 ps step and
the one period after the pulse cost. The charge of the period after each pulse,
which the settle check reads, agrees between the forms within 0.0004 fC
(ss_hot, UP 400 ps, where both forms fail the check with 0.103 fC). Against the
old figures, the eighth period of a train, the single cycles differ by up to
0.47 fC (branch_charge at ff_cold) and by 1.5 to 1.7 fC for the 400 ps UP pulse
at every corner. That is not a tolerance of the short form. The trains do not
settle (doc/branch.rst, Pulse trains), and branch_train in ``make
characterise`` reproduces the old figure as its period 8.

branch_mc has one form, the deck that CI ran before. ``python3 -m
twinpump.forms`` with branch_mc on the run folders of the two clean-clone CIs
found every one of its 280 samples within 0.00003 % of the run of 730ba95
(sf, sample 13, -0.173026 against -0.173049 %).

Levers
------

The operating points of these benches cannot start with plain Newton. With gmin
and source stepping turned off, the first iterations from 0 V report singular
matrices at nets that only transistors off at 0 V hold (pieces of CU, VHN and
VBP in the extracted cp_branch, of VLT in cp_bias), and every node then goes to
NaN, IREF first, where 25 uA flow into the diode before it conducts. The PSP
model limits no voltage step. Each fresh operating point therefore goes through
dynamic gmin stepping, about 810 Newton iterations and 1.6 s at tt, and a run
of ngspice spends about 0.9 s more reading the kit's libraries. Every lever
tried, with what it gave at tt on the extracted cells:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Lever
     - Result
   * - branch_dc from DC sweeps of OUT, each point starting from the one before
     - 471 s to 11 s at tt in the two clean-clone CIs, four gmin steppings in
       place of 211
   * - reltol 1e-5 in those sweeps
     - needed: at the default reltol a continued point stopped up to 6.5 nA and
       0.008 % from a fresh operating point; with 1e-5 they agree to the
       printed digit
   * - the trim guard as a sign change of the idle current across the trim
       range, in place of a 24-step search at each voltage
     - 168 of the 211 points gone; the nulled figure moves to the full form
   * - branch_mc from one sweep of a selector through DN, idle and UP
     - none: 6.84 s a sample against 6.51 s with three fresh points, because
       each logic flip of cp_drive is a fold that the sweep cannot follow, and
       ngspice falls back to a whole gmin stepping at both
   * - the iteration limit of those sweep points (itl2 200 and 1000)
     - the folds still fell back, at 9.5 and 32.7 s a sample
   * - IREF as a source with 0.1 V of compliance
     - still gmin stepping
   * - rshunt of 1e9, 1e10 and 1e12 ohm in place of 1e15
     - 1e10 converged without stepping, 1e9 and 1e12 did not, so none is a mend
   * - source stepping alone (gminsteps=0)
     - 446 iterations against 811, but on branch_mc's deck the first point
       failed and the mismatch came out 0.170 % against 0.0125 %: refused
   * - noopiter
     - 710 iterations against 811, no time saved
   * - gminfactor 3, 5, 30 and 100
     - 7.5 to 8.9 s a branch_mc sample against 6.8 s for the first three, and
       1016 iterations against 811 for one operating point with 100
   * - gmin of 1e-10 and 1e-8
     - 7.7 and 7.4 s a branch_mc sample against 6.5 s, and the mismatch
       moved by up to 2e-5 %
   * - transient step of 5 ps in place of 1 ps
     - 73 s to 20.5 s for 13.3 ns, the charge of a period 0.02 fC low; the
       step never exceeds the tran step, so 1 ps ran every point at 1 ps
   * - 2, 10 and 20 ps steps; 10 ps with trtol 1 and reltol 1e-4; Gear
     - 0.004, 0.073 and 0.15 fC low at 34.7, 12.0 and 9.9 s; 0.035 fC at
       16.2 s; Gear worse than the trapezoidal rule at 5 and 10 ps
   * - one cycle from rest in branch_pulse and branch_charge, in place of
       trains of eight periods
     - 693 s to 53 s at tt for branch_pulse and 69 s to 7 s for branch_charge
       in the two clean-clone CIs
   * - several widths in one transient
     - not usable: after a pulse the bias rings for some 100 ns, and a second
       200 ps pulse 10 ns after the first moved 0.12 fC more than it
   * - benches without rows
     - ``signoff run`` does not run mirror_dc or drive_width at all

Rate
----

The extracted cp_branch with cp_bias takes 1.37 s of run per simulated
nanosecond at 5 ps steps, from 1.11 s at fs to 1.50 s at tt (``python3 -m
twinpump.ci_time --runs SPEC branch_train=300`` on the trains that the command
of ``make characterise`` ran, 300 ns a run), and about 5.2 s at 1 ps steps
(branch_pulse_full, with its eleven operating points taken off). A fresh
operating point costs about 1.6 s at tt and each run of ngspice 0.9 s more to
read the kit's libraries, so a branch_mc sample costs 6.4 s. These are the
figures from which cp_quad's benches are planned, until one period of
quad_charge on the extracted cp_quad is timed (R25). Both characterise runs
shared the machine with a CI, so the figures lean high.
