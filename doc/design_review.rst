Design review
=============

The plan for the pump and the library (twinpump architecture) went through a
read-only design review before any design work. The reviewers had the
specification and the plan and nothing else. Concrete cases were worked through
the plan by hand (headroom, range, stability and start-up at the worst corner,
with real loads and parasitics) and its budgets were recomputed. Nothing was
simulated except one DC check with the kit's models, which is given under R1, so
every other figure in the table is an estimate that the named run must confirm.
The fixes changed the architecture, and the changed plan went through a second
round that found R10 to R14. Where the two rounds disagree, the second one
stands. No limit or corner was eased to fix a finding.

The project so far contains the YAML records, the placement patterns, the row
code, the guard ring and three row primitives (current mirror, steering pair
and cascode stack). Four drawn cells are built from the first two (mirror_p, mirror_n,
steer_p and steer_n), and all pass the kit's DRC, LVS with pins and sizes, and
RC extraction in ``signoff run signoff/twinpump.toml``, the kit's KLayout
LVS deck in ``make klvs``, and the layout checks of ``make check``. The pump cell cp_branch, its drive cp_drive and its
bias cp_bias exist as netlists, and the branch benches run on them at every
corner (doc/branch.rst). The last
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
       (300 samples of branch_mc on the schematic) gives 0.48 % at ss_cold and
       0.49 % at ff_cold, and the row branch_sigma/schematic (40 samples) gates
       CI at every corner, with at most 0.65 % (doc/branch.rst). quad_sigma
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
       as drawn. The row pump_area stays open until cp_quad is drawn, and no
       sigma or headroom is given up for it. Pending rows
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
     - Partly covered. benches/drive_width.sp was run at all seven corners.
       The two cp_drive stages agree within 4.1 ps, and the crossing widths of
       the two pairs differ by 7 to 11 ps, which is 0.34 to 0.55 fC and over
       the budget at ss_cold. branch_charge/schematic gates CI and holds at
       every corner with at most 0.99 fC (doc/branch.rst). quad_charge is not
       built yet. Pending row ``unbuilt:review:R7``.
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
     - Not built yet. It will be covered by the new binding row
       bias_phase_margin (quad_biasloop, loop broken at VBP, at least
       60 degrees) and by quad_startup run with VBP starting at VDD as
       well. Pending row ``unbuilt:review:R11``.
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
     - Partly built. cp_bias draws 49 to 57 uA besides IREF and the replica
       leg, 30 uA of it in the rail buffers (doc/branch.rst). It will be
       covered by the row bias_current at every corner once quad_dc and the
       CMFB exist, and by the area of each part as it is drawn. Pending row
       ``unbuilt:review:R14``.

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
     - The drawn mirrors show the same trend. mirror_p puts 336 um2 of gate
       in 1234.8 um2 and mirror_n 360 um2 in 1165.4 um2 (LVS figures of
       ``make test``), so ring, buses and clearance cost more than the gate,
       and the estimate for cp_quad is near 7800 um2. Still open, listed under
       ``twinpump:spec:pump_area``.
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
