Design review
=============

The plan for the pump and the library (twinpump architecture) went through a
read-only design review before any design work. The reviewers had the
specification and the plan and nothing else. Concrete cases were worked through
the plan by hand (headroom, range, stability and start-up at the worst corner,
with real loads and parasitics) and its budgets were recomputed. The fixes
changed the architecture, and the changed plan went through a second round that
found R10 to R14.

After the first cells were drawn and the branch was sized, the plan changed
again for area, pulse width and common-mode sensing (twinpump architecture,
Third review round). One reviewer read that change in a third round, which
found R15 to R19, and ran one DC deck with the kit's models on the built branch
netlists. That deck gave the figures of R15. When the views (LEF, symbol,
behavioural model, datasheet) and two rules of the layout checks were added
to the plan, one reviewer read that change in a fourth round, which found R20
to R24. That reviewer ran short scratch decks with the kit's models, OpenVAF
and ngspice, and read the branch's pulse figures from our documents. After
cp_drive, cp_bias and cp_branch were drawn and extracted, the plan changed for
the reset pulse, the floorplan, area and CI time (twinpump architecture, Fifth
review round), and one reviewer read that change in a fifth round, which found
R25 to R29 by hand calculation and a short script over the kit's logic cells. Apart from these and the DC check given
under R1, nothing in the review was simulated. Figures that R16 and R17
take from the drawn cells, the built netlists or our own runs are given as
such, and every other figure in the table is an estimate that the named run
must confirm. Where two rounds disagree, the later one stands. No limit or
corner was eased to fix a finding.

The project so far contains the YAML records, the placement patterns, the
dense row code, the guard ring and three row primitives (current mirror,
steering pair and cascode stack). Six drawn cells are built from the first two:
cp_branch's arrays and pairs (mirror_p, mirror_n, steer_p and steer_n) and the
two shared arrays of cp_quad (quad_p and quad_n). All pass the kit's DRC, LVS
with pins and sizes, and RC extraction in ``signoff run
signoff/twinpump.toml``, the kit's KLayout LVS deck in ``make klvs``, and the
layout checks of ``make check``. The pump cell cp_branch, its drive cp_drive
and its bias cp_bias exist as netlists, and the branch benches run on them at
every corner (doc/branch.rst). The third round was read before the rows were
made dense and quad_p and quad_n were drawn. The last
column says which part of this touches each finding. A finding that is not
fully covered stays on signoff/pending, which CI prints, under the row named
there.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 31 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - At ss_hot with OUT at 0.85 V, a PMOS steering switch driven rail to
       rail drops into triode and the source is left with no cascode and about
       0.16 V of headroom. The estimate was 3 to 5 % current loss and 4.6 % branch mismatch
       over 0.35 to 0.85 V, with an output resistance near 0.15 Mohm where
       0.7 Mohm is needed.
     - blocker
     - The steering gates swing between VDD and VLP (PMOS) and between VSS and
       VHN (NMOS), so the on switch stays a saturated cascode. The source runs
       in moderate inversion at L 2 um. The DC check with the kit's models then
       showed that a cascoded source with VBP fixed still loses 5 % (150 um2)
       or 2.5 % (600 um2) over the output range at ss_hot, against 0.5 % at tt.
       Every reference leg is therefore a replica of a whole branch, with an
       amplifier holding its middle node at VCM. Branch currents are measured
       differentially as in cp_quad, and the single-ended figure goes to the
       stretch row branch_mismatch_single.
     - Partly covered. branch_dc on the schematic of cp_branch with cp_bias
       gives 0.82 % at ss_hot and 0.02 % at ff_cold with the outputs at 0.35
       and 0.85 V, and at most 0.82 % at any corner (doc/branch.rst, from
       ``make test``). The row branch_mismatch/schematic now gates CI. quad_dc
       and the extracted netlists are not built yet. Pending row
       ``unbuilt:review:R1``.
   * - R2
     - At tt with 1 pF on each side, a common-mode loop that drives the whole
       source from a diode node loaded by four large gates crosses over near
       0.35 Grad/s with about 15 degrees of margin. No operating-point bench
       can see this, nor a loop of the wrong sign.
     - blocker
     - Each source is split into 85 % fixed on VBP and 15 % trim on VTP, and
       only the common-mode loop drives VTP. No node inside the loop carries
       decoupling.
     - Not built yet. It will be covered by the new binding rows
       cm_phase_margin (quad_cmloop, at least 60 degrees with 1 pF and with
       4 pF) and cm_startup (quad_startup, outputs starting at 0 V and at
       VDD). Pending row
       ``unbuilt:review:R2``.
   * - R3
     - At any corner, quad_charge into floating 1 pF loads settles to about
       0 fC in periodic steady state, even when one sink is 10 % weak and
       leaks about 1 fC a cycle.
     - major
     - The outputs are held about the floating node VX as in quad_dc, the run
       goes to periodic steady state, and (I(OUTP) - I(OUTN))/2 is integrated
       over one 1.667 ns period at vd = 0 and ±0.5 V.
     - Not built yet. It will be covered by the row quad_charge and by a
       hand check in which one unbalanced 200 ps pulse must read 10 fC with
       the sign of UP (pending row ``unbuilt:check:hand_charge``). Pending row
       ``unbuilt:review:R3``.
   * - R4
     - At ss_cold and ff_cold the first sizes give a true sigma near 1.05 %
       once all four devices, the factor of sqrt(2) per pair, the
       current-factor and length terms and the 1.2 times higher gm/Id at
       -40 C are counted. A 40-sample estimate scatters by 11 %, so about half
       of all seeds would fail.
     - blocker
     - Size for 0.8 % or less at the cold corners with all four of the kit's
       mismatch terms. Reference legs are at full unit size, with gate areas
       of about 150 um2 (PMOS) and 120 um2 (NMOS).
     - Partly covered. The first sinks (40/3 um) took almost all of the
       0.8 % aim on their own, so the sink and the replica leg are now 30/6 um
       in strong inversion and the source and reference 84/2 um. ``make mc``
       (300 samples of branch_mc on the schematic) gives 0.56 % at ss_cold and
       0.57 % at ff_cold (0.48 and 0.49 % with the 20 um switches of 2096efe),
       and the row branch_sigma/schematic (40 samples) gates CI at every
       corner, with at most 0.69 % (doc/branch.rst). quad_sigma
       with the shared arrays is not built yet. Pending row
       ``unbuilt:review:R4``.
   * - R5
     - In a clean cp_quad the sinks sit in their own branches, tens of um from
       the VBN diode. The centroid check then either fails or looks only
       inside one primitive, and gradients, which Monte Carlo does not model,
       reach the match between phases.
     - major
     - The four sources and the VBP reference form one common-centroid array,
       and the four sinks and the VBN diode another. The matched groups are
       named in the YAML.
     - Covered for the drawn cells. ``make check`` holds every matched group
       of every drawn cell to one centroid within one grid step, fails a
       group that spans two rings, and fails devices of one model on one gate
       and source net that sit in no one declared group of the netlist
       (doc/layout_checks.rst). tests/test_invariants.py builds small_mirror
       twice over in two rings and sees ``group mirror spans 2 arrays``. The
       shared cp_quad arrays themselves stay on the pending rows
       ``unbuilt:cell:quad_p`` and ``unbuilt:cell:quad_n``.
   * - R6
     - At sizes that meet R1 and R4, four branches with a ring each come to
       about 3400 um2 before routing, against the 3000 um2 limit.
     - blocker
     - One ring per well group, all MIM above the arrays, and the shared
       arrays of R5. The area is rebudgeted at about 2850 um2. Since R13 and
       R14, decoupling is drawn as MOS capacitors and MIM is kept for the
       Miller and sense capacitors.
     - Partly built. The LVS check of ``make test`` measured 1234.8 um2 for
       mirror_p, 1165.4 um2 for mirror_n, 98.0 um2 for steer_p and 87.5 um2
       for steer_n, and doc/area.rst gives their gate densities. An estimate from these densities puts cp_quad near
       7800 um2 (doc/branch.rst), so the sizes that meet R1 and R4 do not fit
       as drawn. The drawn parts of cp_branch and cp_bias now put it at about
       4047 um2 (doc/area.rst). The row pump_area stays open until cp_quad is
       drawn, and no sigma or headroom is given up for it. Pending rows
       ``unbuilt:review:R6`` and ``twinpump:spec:pump_area``.
   * - R7
     - At ss_cold and ff_hot the systematic charge errors of the four phases
       add up. The budget is 0.5 fC a phase (10 ps of UP/DN width difference),
       an inverter against a pass gate skews by more, and a pair with both
       devices off stores about 1 fC on its common node.
     - major
     - Both phases of every drive come from identical cross-coupled stages,
       and the drive levels are set so that each pair makes before it breaks.
       0.5 fC a phase is budgeted.
     - Partly covered. cp_drive was rebuilt for pulse width, with a pass
       gate on its C side against an inverter on its T side and one latch at
       the outputs, and the switches and buffers were resized with it
       (doc/branch.rst). benches/drive_width.sp was run again at all seven
       corners. The two cp_drive stages agree within 3.2 ps, and the crossing
       widths of the two pairs differ by 4.2 to 4.6 ps, which is 0.21 to
       0.23 fC and inside the budget at every corner (2096efe: 6.8 to
       11.0 ps). branch_charge/schematic gates CI and holds at every corner
       with at most 0.17 fC, and the t0 of single UP and DN pulses agree
       within 7.6 ps (pulse_t0_skew/schematic). With the skewed drive of
       Sizing the drive (doc/branch.rst), ``signoff sim signoff/twinpump.toml
       drive_width`` at the seven corners gives a DN pair 0.5 to 9.3 ps wider
       than the UP pair on the schematic (0.46 fC at ss_cold), and after
       extraction the two differ by -3.9 to +3.7 ps (0.19 fC), inside the
       budget. quad_charge is not built yet. Pending row
       ``unbuilt:review:R7``.
   * - R8
     - The AABB fault, written as a YAML patch, hits a YAML check that knows
       only abba and interdigitated. The build crashes instead of the centroid
       check catching it. With mirrored rows, AABB over BBAA would even pass.
     - major
     - A pattern may be an explicit unit sequence per row. Rows are drawn
       exactly as written, with no automatic mirroring.
     - Covered. In tests/test_patterns.py,
       ``test_abba_expands_without_mirroring`` and
       ``test_interdigitated_expands_without_mirroring`` check that a named
       pattern expands to a fixed sequence with no mirroring, and
       ``test_explicit_aabb_is_drawn_as_written`` checks that an explicit AABB
       row builds and is drawn in that order. In tests/test_invariants.py the
       built AABB case fails ``make check`` with each device 6760 nm off the
       centroid. The fault abba_as_aabb patches mirror_n's YAML to AABB over
       BAAB, rebuilds, and is caught by ``make check`` in ``signoff run``.
   * - R9
     - On a fresh CI checkout the datasheet is built before sign-off writes
       spec/values.csv. Jinja2 renders a missing key as an empty string by
       default, so a page with blank figures builds without complaint.
     - major
     - Every template environment uses StrictUndefined. ``make datasheet``
       runs after sign-off and fails when values.csv or a row is missing.
     - Partly built. In tests/test_views.py,
       ``test_template_with_missing_key_raises`` and
       ``test_shipped_template_with_missing_key_raises`` check that a missing
       key raises. ``make datasheet`` and its test without values.csv are not
       built yet. Pending row ``unbuilt:review:R9``.
   * - R10
     - At ss_hot with vd = +0.5 V, every branch idles into OUTN, so the
       common-mode loop balances source against sink at OUTN instead of VCM.
       That leaves about 6 % mismatch per phase and about 4 fC in
       quad_charge, while branch_dc (no loop, symmetric about 0.6 V) reads
       close to 0 %.
     - blocker
     - Phases 1 and 3 idle into OUTP (their PMOS pair is driven from DNB and
       their NMOS pair from UPB), so the loop balances at the mean of the two
       outputs. The output resistance per side must be at least 0.7 Mohm at
       ss_hot. branch_dc nulls the idle differential current with a trim
       search before it measures, as the loop in cp_quad would.
     - Partly built. branch_dc repeats the trim null at every output voltage
       and prints mismatch_nulled_pct (at most 3.3 %, at ss_hot), while the
       gated mismatch_pct is taken with the trim gate on VBP (case C1). The
       alternating idle sides and the rows of cp_quad are not built yet.
       Pending row ``unbuilt:review:R10``.
   * - R11
     - At tt the replica amplifier drives about 8 pF of source gate on VBP,
       against a second pole at the replica's middle node. That leaves about
       5 degrees of margin at tt and 35 at ss_hot. A VBP that starts at VDD
       can also leave every stack without current.
     - blocker
     - Miller compensation from VBP to the replica's middle node, and no plain
       decoupling on VBP. Every bias except VBP is derived from IREF alone.
     - Partly built, and not met. cp_bias carries a 10 x 10 um MIM from VBP
       to MID and nothing else on VBP. A scratch deck that breaks the loop
       at the gate of the amplifier's MID input, on the schematic of
       cp_branch with cp_bias, reads 2.7 degrees of margin at ff_cold to
       29 at ss_hot (12.6 at tt) at 21 to 40 MHz, so each pulse into the
       branch rings MID and VBP for some 100 ns (doc/branch.rst, Pulse
       trains). In the same deck a 20 x 20 um capacitor with a 10 kohm
       zero resistor gave 71 to 80 degrees, which is not built. The row
       bias_phase_margin (quad_biasloop) and quad_startup with VBP starting
       at VDD are not built either. Pending row ``unbuilt:review:R11``.
   * - R12
     - At any corner, a replica that copies the 85/15 split of the sources
       lets the VBP loop cancel every move of VTP. The DC gain of the
       common-mode loop drops by about 1500 times, and a 1 % replica error
       pushes the common mode to a rail.
     - blocker
     - The replica's source sits wholly on VBP. The bandwidths of the two
       loops are kept at least five times apart.
     - Not built yet. It will be covered by quad_cmloop run with the replica
       loop closed, reading the low-frequency gain as well as the margin, and
       by the row cm_startup.
       Pending row ``unbuilt:review:R12``.
   * - R13
     - At 600 MHz at every corner, each turn-on edge dumps about 40 fC into
       VLP (and VHN), about 190 uA on average, while a replica stack can sink
       about 10 uA. VLP rises, the sources lose headroom, and each edge kicks
       the other phases by about 0.2 V.
     - blocker
     - VLP and VHN are low-impedance rails. Class-AB buffers take their
       dynamic current from the branch VDD, and each rail is decoupled by at
       least 2 pF of MOS capacitance (about 15 fF/um2, ten times denser than
       MIM).
     - Partly built. cp_bias drives VLP and VHN through class-AB buffers
       (an amplifier and a wide pass device each, 15 uA at rest) with 2.1 pF
       of MOS capacitance on each rail. With the stack alone, an early draft of
       cp_branch moved no charge in branch_charge. One branch at one pulse a
       period still moves VLP by about 18 mV an edge (doc/branch.rst). It will
       be covered by a transient run of VLP and VHN droop and pump current at
       600 MHz at all seven corners, by the row quad_charge and by the
       quad_gain bench. Note that quad_gain feeds only the stretch row gain_fit at tt,
       which gates nothing. Pending row ``unbuilt:review:R13``.
   * - R14
     - Counting the replica branch at full current, its amplifier, the CMFB
       tail, the trim reference and the rail buffers gives about 160 uA
       against the 150 uA limit. MIM for the Miller and rail capacitors alone
       would take about 3100 um2.
     - blocker
     - CMFB tail 10 uA, replica amplifier 2 to 5 uA, VTP set directly from the
       CMFB load, class-AB rail buffers on the branch VDD, and decoupling as
       MOS capacitors. The bias budget is about 100 uA.
     - Partly built. cp_bias draws 54.7 to 60.0 uA besides IREF and the
       replica leg, about 38 uA of it in the rail buffers (doc/branch.rst). It will be
       covered by the row bias_current at every corner once quad_dc and the
       CMFB exist, and by the area of each part as it is drawn. Pending row
       ``unbuilt:review:R14``.
   * - R15
     - At ss_hot with vd = +0.5 V on cp_quad, the source of a branch gives
       50.04 uA at 0.35 V and 48.24 uA at 0.85 V, and the sink 48.89 and
       50.29 uA. With two sources and two sinks idling into each output this
       is -3.2 uA of differential current, or 5.3 fC a period against the
       2 fC limit, before any pulse arrives. The same count gives 2.4 fC at
       ss_cold, 2.3 fC at ff_hot and 1.8 fC at tt. The sizes from before the
       area cut give 5.2 fC and switches twice as wide 4.2 fC, which puts the
       cause in the headroom at the ends of the range. A target of 0.8 Mohm
       on the common-mode sensing alone cannot rank candidates when all of
       them fail.
     - blocker
     - quad_charge, the specification's row, is taken at vd = 0, where the
       common-mode loop holds the outputs. The specification leaves the output
       voltage of that row open, and its 2 fC limit is unchanged. The same
       bench at vd = ±0.5 V becomes our own stretch row quad_charge_swing,
       next to output_resistance. It takes over the ±0.5 V points that R3,
       R10 and C2 gave to quad_charge. quad_mismatch stays binding over 0.35
       to 0.85 V, which still covers R10. The first figure taken on cp_quad
       is the conductance of each output at ss_hot, ss_cold and ff_hot. More
       headroom at the ends of the range (regulated cascodes, for example) is
       how the stretch rows are to be met.
     - Not built yet. quad_charge at vd = 0, the stretch row
       quad_charge_swing and the output conductance at ss_hot, ss_cold and
       ff_hot all run on cp_quad, which is not built. Pending row
       ``unbuilt:review:R15``.
   * - R16
     - Counted line by line, the area budget does not close. Each cp_drive
       holds 63.1 um of 0.13 um gate today and each branch 154 um of gate
       buffers. Four branches then carry 1121 um of gate width, about
       730 um2 drawn against a line of 400 um2. The drawn diffusion of
       steer_p is 5.5 x 5.0 um, so eight pairs and the replica switches need
       about 300 um2 where 150 um2 was budgeted. The pump comes to at least
       3430 um2.
     - blocker for pump_area
     - The arrays of cp_quad are sized from quad_sigma (R17), and the line
       for the steering pairs is raised to 300 um2. The drives and gate
       buffers are sized against the pulse-width rows and no larger. The
       Miller, averaging and sense capacitors, and as much of the rail
       decoupling as fits, are drawn as MIM over the pump, and the rest of
       the decoupling stays as MOS capacitance. The budget is 2750 um2, and
       each line is replaced by the drawn figure as its part is drawn. No
       sigma, headroom or charge row is given up for the area.
     - Partly built. Rows are drawn with their buses over the fingers, and
       the two arrays of cp_quad are drawn: quad_p in 757.0 um2 at a gate
       density of 0.469 and quad_n in 614.2 um2 at 0.539. doc/area.rst gives
       the drawn area of every laid-out cell (from ``make area``) and the
       cp_quad budget line by line, at about 2740 um2 with the arrays and
       pairs drawn and the other lines estimated. The steering switches are
       8.4/0.13 um now, and steer_p and steer_n hold 21.6 um2 inside their
       rings against 38.9 um2 before, so the pairs line falls to about
       194 um2. The drives and gate buffers were sized against the
       pulse-width rows with the bench branch_pulse: 247 um of gate width a
       branch against 280 um, about 640 um2 for four branches, which brings
       the estimate to about 2980 um2. Three of the four pulse rows are still
       not met (doc/branch.rst). cp_branch and cp_bias are now drawn: the
       drives and gate buffers take 298.5 um2 a branch, about 1194 um2 for
       four, and cp_bias 1075 um2 without its decoupling, which puts the
       cp_quad budget at about 4740 um2 (doc/area.rst). With the devices of
       each stage sharing their diffusion and the drive sized on the
       extracted layout, the drives and gate buffers take 132.1 um2 a branch
       (16.5 um2 of gate, density 0.125), 528 um2 for four against the
       550 um2 line of the fifth review round, and the budget comes to about
       4047 um2, mostly over in cp_bias and the rings. cp_quad is not drawn.
       Pending rows ``unbuilt:review:R16`` and ``twinpump:spec:pump_area``.
   * - R17
     - At the sizes of doc/branch.rst the 40 fixed seeds of CI read 0.63 %
       at ss_cold and 0.65 % at ff_cold, while 300 samples read 0.48 % and
       0.49 %. The difference comes from one sample at -2.0 % among the 40.
       The deviation of each instance scales with 1/sqrt(W L), so the smaller
       sizes first proposed for the third round, at 0.72 % over 300 samples,
       would read about 0.95 to 0.98 % in CI against the 1.0 % limit.
     - major
     - cp_branch keeps devices large enough that the CI seeds read 0.8 % or
       less at ss_cold and ff_cold. The arrays of cp_quad are sized from
       quad_sigma instead. There the common-mode loop makes the mean of the
       sources equal to the mean of the sinks, so the shared reference and
       replica leg drop out, and a phase reads about sqrt(3/8) of the sigma
       of a branch built from the same devices. The seeds are not changed.
     - Partly covered. cp_branch keeps its sizes, and its 40 fixed seeds of
       branch_mc run at every corner in ``signoff run`` (row branch_sigma).
       With the enlarged rail amplifiers of cp_bias they read 0.613 % at
       ss_cold and 0.626 % at ff_cold, and 300 samples read 0.586 % and
       0.597 % (``make mc`` on the cells of this commit). Before that mend
       they read 0.687 and 0.695 %, and 0.564 and 0.568 %. With the 20 um
       switches of 2096efe they read 0.628 and 0.655 %, and 0.480 and
       0.492 % (doc/mirrors.rst).
       quad_p and quad_n are drawn at the smaller units, whose schematic runs
       in cp_branch are also in doc/mirrors.rst, and with the mended cp_bias
       they solve at ss_cold (doc/crossings.rst). quad_sigma and its bench
       quad_mc belong to cp_quad and are not built. Pending row
       ``unbuilt:review:R17``.
   * - R18
     - At ss_cold and 1.08 V a PMOS input needs 0.39 to 0.48 V of
       source-gate voltage at 1 to 5 uA and accepts at most about 0.59 V with
       its tail. The PMOS half of a complementary sensing pair is therefore
       off at VCM. The NMOS half bottoms out at 0.37 V, and degenerating it
       with 50 kohm for 0.25 V lifts that floor to about 0.6 V, so an OUTN at
       0.35 V is not sensed. A PMOS follower on an output at 0.85 V would
       need 1.24 V, and averaging through rppd takes about 800 um2 a side.
     - major
     - The outputs are averaged onto one node through capacitors, and that
       node is compared with VCM in one NMOS pair working near 0.6 V. Its DC
       level comes from subthreshold MOS devices or from a switched-capacitor
       refresh clocked by the PFD pulses, with less than 0.3 uA flowing
       between the outputs at vd = 0.5 V. The DC path must also settle within
       the 2 us of quad_startup. A subthreshold path of 1 Tohm on 1 pF takes
       about 1 s, and a refresh from the quadrature pulses, which never
       overlap, is favoured.
     - Not built yet. Capacitive sensing in cp_cmfb does not exist. It will
       be covered by comparing the sensed level with the true common mode
       over 0.35 to 0.85 V at ss_cold and ff_hot, by quad_cmloop and
       quad_startup at vd = 0 and ±0.5 V, and by the rows cm_phase_margin,
       cm_startup and quad_charge. Pending rows ``unbuilt:review:R18`` and
       ``unbuilt:cell:cp_cmfb``.
   * - R19
     - In a clean cp_quad, seven NMOS devices of cp_bias (a tail, a feed, the
       rail-buffer sink, further tails and idle devices, and the VBN
       decoupling) share VBN and VSS with the sinks. The source device of the
       VLP stack shares VBP and VDD with the sources. Their widths fit no unit
       of the arrays, so the centroid rule fails them whether they are left
       out of the group or put in it.
     - major
     - These devices are declared in the YAML as ratio devices. The centroid
       check lists them and leaves them out of the centroid, and the netlist
       cross-check of R5 is narrowed to the devices that drive the pump's
       outputs. The AABB fault stays as it is.
     - Partly built. cp_bias declares its seven NMOS on VBN and VSS as ratio
       devices of mirror_n's group and vlp_source as one of mirror_p's, and
       ``make check`` lists them in the shared_nets line of each composite,
       from the netlist flattened through every placed cell. That check
       covers every transistor on a group's nets, not only those that drive
       the outputs. A composite with an undeclared device on the group's
       nets (tests/cases/ratio_undeclared.yaml, ratio_beside.yaml) and one
       with a stale declaration (ratio_stale.yaml) fail in
       tests/test_invariants.py. ``make check`` also reads the drawn
       cp_drive, cp_bias and cp_branch: their rings, and every finger at
       exactly its place in the plan, so that each matched group's centroid
       is judged as placed (doc/layout_checks.rst). cp_quad is not built.
       Pending row ``unbuilt:review:R19``.
   * - R20
     - A cp_quad model with 1 pF a side and UP[0:3] held high for 5 ns (a
       start-up or a large step) moves 200 uA into OUTP when it holds only
       current and output conductance. Its outputs end at 1.6 V and -0.4 V,
       where the pump clips near 1.0 and 0.2 V. With no common-mode loop in
       the model, a power-up from 0 V is still 34 mV (1 pF) or 290 mV (4 pF)
       off after 2 us.
     - serious
     - The pump models carry each output's compliance at both ends, fitted
       from a DC sweep of 0 to 1.2 V, and cp_quad's model holds the common
       mode with a first-order loop taken from quad_cmloop.
     - Not built yet. No behavioural model exists. It will be covered by
       model checks with the outputs at 0.2 and 1.0 V and a power-up from
       0 V against quad_startup, at tt, ss_cold and ff_hot. Pending rows
       ``unbuilt:review:R20`` and ``unbuilt:view:veriloga``.
   * - R21
     - Phases 1 and 3 are wired the other way round (R10), so UP acts
       through the sink pair there. A model that takes t0 from branch_pulse
       for all four phases gives each phase I x (t0_DN - t0_UP), -0.25 fC at
       tt and -0.38 fC at ff_hot, and four alike give -1.0 and -1.5 fC,
       where the pump's phases 1 and 3 cancel to first order.
     - serious
     - Each phase takes its t0 and edge time from a pulse run on its own
       wiring, and quad_pulse runs on phase 0 and on phase 1.
     - Not built yet. quad_pulse and the models do not exist. Pending rows
       ``unbuilt:review:R21`` and ``unbuilt:bench:quad_pulse``.
   * - R22
     - At tt UP alone gives 9.39 fC, DN alone -8.84 fC and both together
       0.00 fC, so the single pulses overstate the coincident charge by 0.40
       to 0.61 fC over the seven corners. A model that adds UP and DN is
       about 0.5 fC off a phase, and on branch_charge it cannot tell a card
       from one with UP and DN swapped (-0.25 against +0.25 fC, with
       0.00 fC measured).
     - serious
     - The coincident net charge is a parameter of its own, fitted from
       branch_charge or quad_charge. The model check uses overlapping pulses
       of different widths that no fit uses.
     - Not built yet. It will be covered by model checks on UP 400 ps with
       DN 200 ps and the mirror case at tt, ss_cold and ff_hot, with swapped
       and halved cards as failing cases. Since the rail amplifiers of
       cp_bias were enlarged, tt reads 9.38, -8.85 and 0.12 fC
       (doc/branch.rst). Pending row ``unbuilt:review:R22``.
   * - R23
     - A three-finger NMOS whose labelled source is its high side (a gate
       pull-up to VHN, ng 3) ends a row in its drain. A rule that allows the
       source net of the end units lets its dummy sit on VHN with its inner
       diffusion on the drain, and a scratch deck drew 67 to 164 uA from VHN
       per branch through such a dummy while DN is low. The README's example
       mirror with its dummies on OUT was built, and passed DRC, LVS and
       ``make check``, with 20 um of diode-connected NMOS on OUT.
     - serious
     - The dummy net must be the ring's net or the net of the diffusion that
       the end dummy shares with the row. The build applies this to every
       row as planned for drawing and stops with one line that names the
       file, the entry and the net. ``make check`` applies it again to the
       rows read from the GDS.
     - Built. tests/test_records.py stops the build on
       tests/cases/dummy_on_drain.yaml (the README mirror with dummy net
       OUT) and on tests/cases/three_finger_pullup.yaml (ng 3, dummy net
       VHN), which the dummy rule stops before the rule that a row ends on a
       source. Pairs with their dummies on the shared source or on the
       ring's net still build. test_drawn_dummy_that_can_conduct_fails in
       tests/test_invariants.py draws a mirror record with its dummies on
       OUT, which the dummies check of ``make check`` fails. Every drawn cell
       passes (doc/layout_checks.rst). No composite row is drawn yet, so the
       rule has not met a loose device of cp_bias or cp_drive.
   * - R24
     - Datasheet and model builds on today's CI fail. cp_branch has no
       layout and only schematic figures, and cp_quad's pending rows have no
       values, so a rule that fails on any missing row fails CI on rows that
       are only pending. ``make test`` runs pytest before ``signoff run``, so
       a model test on a fresh checkout finds no run.
     - serious
     - Pending rows are printed as pending with their reason, schematic
       figures are marked as such, and a cell with no layout gets no
       picture. ``make datasheet`` and ``make models`` fail only on a
       missing or garbled values.csv or log, a row neither measured nor
       pending, a partial run, or input hashes that differ from the built
       files. ``make test`` runs both after ``signoff run``.
     - Not built yet. There is no datasheet or model build. It will be
       covered by cases for each failure in tests/cases/ and a page for
       every cell in CI. Pending rows ``unbuilt:review:R24`` and
       ``unbuilt:view:datasheet``.
   * - R25
     - The branch benches alone took 211 of the 283 CPU minutes of a
       clean-clone CI at 730ba95. quad_startup with PFD pulses would run
       2 us, 1200 periods at 600 MHz, which at the extracted branch's
       rate of about 5 CPU seconds per simulated nanosecond is over
       20,000 s a run for cp_quad, and quad_charge settling through a
       clocked refresh over 5,000 s.
     - blocker
     - CPU time is the budget, at most 110 minutes for all of ``.ci/run``
       so that two cores meet the specification's 60 minutes, planned
       bench by bench from runs, simulated time and the measured rate
       before a bench is written. CI runs short forms and ``make
       characterise`` the full ones. The common mode's DC path settles
       without pulses, and the pulsed start-up is one recorded run outside
       CI.
     - Partly built. The branch benches have short forms in CI and full
       forms in ``make characterise`` (benches/full/), and doc/ci_time.rst
       gives the time of every stage, bench and fault of a clean-clone
       run. The cp_quad benches are not planned or built. Pending row
       ``unbuilt:review:R25``.
   * - R26
     - The drive line assumed logic at a gate density of 0.2, while the
       kit's own logic cells reach 0.044 to 0.117 and today's drive tiles
       0.107. With the other lines at budget, 3000 um2 leaves about
       590 um2 for eight drive stages, about 16 um2 of gate a branch
       against today's 32, and today's drive already swallows 200 ps after
       extraction.
     - serious
     - The drive line is 550 um2 at a density of about 0.11, so gate area
       is the lever, which the shorter wiring of a floorplan must allow.
       The arrays are the margin.
     - Partly built. cp_branch is floorplanned in two rows (doc/composites.rst).
       Its drives and gate buffers hold 16.5 um2 of gate a branch in
       132.1 um2 of parts (density 0.125, ``make area``), and after
       extraction pulse_reset holds at every corner, 0.985 at worst (UP at
       ff_cold), in the extracted branch_pulse at ss_cold and ss_hot as at
       the other corners (doc/branch.rst, After extraction and Sizing the
       drive). GU, GUB and GDB carry 9.1 to 9.4 fF of wiring, but the four
       drive outputs 16.0 to 17.6 fF and GD 11.4 fF against the 10 fF the
       floorplan aims at. Pending row ``unbuilt:review:R26``.
   * - R27
     - cp_quad extracted at ss_cold with its drives cut for area and its
       rails decoupled for eight edges a period: a 200 ps pulse that
       vanishes there leaves quad_charge near 0 fC, which passes, while
       the DC rows cannot see pulses and quad_gain is a stretch row.
     - serious
     - pulse_reset is a row of cp_quad too, from quad_pulse on phase 0 and
       on phase 1 after extraction, at every corner.
     - Not built yet. It will be covered by quad_pulse at ss_cold and
       ss_hot after extraction. Pending row ``unbuilt:review:R27``.
   * - R28
     - The locked pending list covered every pulse row of ours with one
       wildcard, so pulse_reset could stay pending for good, and a drive
       cut for area that lost the 200 ps pulse again would still end
       SIGNOFF OPEN with exit 0.
     - serious
     - The locked list names pulse_fraction, pulse_t0, pulse_slope and
       pulse_reset apart, and pulse_reset's row leaves it once met. A
       planted fault that starves one gate buffer must fail pulse_reset.
     - Built. pulse_reset is our own row in signoff/twinpump.toml, read by
       twinpump/pulse.py from branch_pulse, and it has no row on
       signoff/pending. The fault reset_pulse_lost cuts gate_up_n, the
       device that turns GU on, to 0.15 um in one finger, and must fail
       spec:pulse_reset (tests/faults/reset_pulse_lost.patch).
   * - R29
     - quad_dc and quad_mc held the outputs about a floating VX with the
       loop closed. MIM sensing is open at DC and a clocked refresh is
       static in an operating point, so VX floats or is set by gmin, VTP
       runs to a rail, and with UP[0] high the refresh state changes, so
       phase 0's change from idle includes a move of VTP.
     - blocker
     - quad_dc and quad_mc hold VX at VCM and set VTP by a trim search that
       nulls the common-mode current, with no .nodeset on VX or the sense
       node, and VTP reachable from the bench.
     - Not built yet. It will be covered by quad_dc at tt on the schematic,
       whose UP current of phase 0 must equal the steady-state current of
       quad_charge's bench within 0.2 %. Pending row
       ``unbuilt:review:R29``.

Two remarks were recorded without a fix. Resistive sensing of the common mode
loads the outputs and limits the differential output resistance to about twice
the sense resistance. The 1 Mohm stretch row (output_resistance) therefore needs
about 0.5 Mohm of rppd per side, or a sensing scheme without resistors. Magic
writes rppd without the EXTBlock layer (111/0), so the row code must add that
layer to the GDS. The rppd rows are not built yet (pending row
``unbuilt:primitive:resistor_pair``), and no rppd has been drawn with it.

Further cases
-------------

A later reading of the plan and the specification raised four more cases,
again without simulation. Each was checked with the shortest run that could
show it, and all four hold for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 28 31

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - C1
     - Cut the sink of cp_branch by 10 %. Its idle differential current is
       then 5 uA, and the trim search of branch_dc lowers the source to meet
       the sink. UP and DN then both read about 45 uA from idle, so
       branch_mismatch passes a branch with a 10 % ratio error, and the fault
       dn_sink_cut is missed.
     - blocker
     - branch_dc measures twice: once with the trim gate tied to VBP, which
       shows any ratio error between source and sink, and once with the null
       repeated at each output voltage, which shows the output slope. The
       worse of the two is reported as mismatch_pct.
     - Fixed. branch_dc takes mismatch_pct with the trim gate tied to VBP at
       every output voltage, so a ratio error between source and sink shows.
       The nulled measurement is printed as mismatch_nulled_pct and gates
       nothing, and a trim search that cannot reach the null prints
       mismatch_pct = 100. With the sink fingers of a scratch copy of the
       schematic cut by 10 %, branch_dc at tt read 11.8 % for mismatch_pct
       and at most 0.94 % for the nulled figure, so the case holds and the
       null alone would have passed the cut. The suggested worse-of-two figure was not taken,
       because the nulled figure measures the output slope, which cp_quad's
       rows judge, and it reads 3.3 % at ss_hot on a branch whose UP and DN
       currents agree within 0.82 %. The fault dn_sink_cut, which will show
       the cut, comes with the layout of cp_branch (pending row
       ``unbuilt:fault:dn_sink_cut``).
   * - C2
     - quad_charge holds vd = 0.5 V for one 1.667 ns period, so 2 fC allows
       only 1.2 uA of static differential current. A pair of rppd sense
       resistors in the 250 um2 budget conducts about 2 uA at vd = 0.5 V,
       which alone is over 3 fC, and the finite output resistance of the four
       branches adds more.
     - blocker
     - Sense the common mode without a DC path between the outputs, and add
       quad_charge at vd = ±0.5 V to the first sizing runs of cp_quad.
     - An operating point of one kit rppd of 0.5 x 500 um (250 um2, no
       spacing) gave 254 kohm at res_typ, 229 kohm at res_bcs and 279 kohm at
       res_wcs. At vd = 0.5 V that is 2.0 to 2.2 uA, or 3.3 to 3.6 fC a
       period from the resistors alone. cp_cmfb is not built yet. The rule is
       carried in the reason of the pending row ``unbuilt:cell:cp_cmfb``.
   * - C3
     - The area budget does not close. 1380 um2 of gate at L 2 um with
       0.38 um per contacted diffusion takes 1642 um2 before dummies, and the
       2 pF of MOS capacitance on each of VLP and VHN takes about 267 um2
       more. With the other lines the pump comes to about 3259 um2 against
       3000 um2.
     - major
     - Redo the budget with the blocks of the second round before sizing,
       use long sinks that waste less diffusion, and look for room for the
       rail decoupling above the arrays.
     - The first drawn mirrors showed the same trend, with mirror_p at
       336 um2 of gate in 1234.8 um2 and the buses beside the fingers. The
       rows now carry their buses over the fingers (mirror_p 731.1 um2), the
       shared arrays quad_p and quad_n are drawn at smaller units, and the
       budget in doc/area.rst comes to about 2740 um2 with the drives at their
       budget line and about 2980 um2 with the drives and switches sized for
       pulse width, too close to 3000 um2 to stand for a drawn pump. Still
       open, listed under ``twinpump:spec:pump_area``.
   * - C4
     - The KLayout LVS check that the specification asks for ran only from a
       separate make target, so a cell that the kit's deck cannot recognise
       would still pass CI and reach a release.
     - major
     - ``make klvs`` runs the kit's deck on every cell and fails on a
       mismatch, a pin that is unpaired or renamed, a missing file or report,
       or a tool error. ``make test``, and so CI, runs it.
     - Fixed. tests/test_klvs.py plants size, terminal and pin faults in a
       copy of a cell's LVS netlist and checks that each fails, and that a
       missing or garbled report fails. The deck itself exits 0 on a
       mismatch and pairs pins by net alone, so the verdict is read from its
       cross-reference and the pin names are compared there.
