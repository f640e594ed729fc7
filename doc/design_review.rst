=====================================
ingrot design review: findings table
=====================================

1. Result
=========

The plan was reviewed before design work by working concrete cases through
it by hand and with numpy on ideal waveforms. No circuit was simulated in the
review. The table below lists each fault that was shown, its severity, the fix
that the plan or the design took, and the test or run in this repository that
covers it. A second set of cases, found later by reading the plan, follows in
section 2, and the review of the first chain and of the revised plan in
section 3.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 30 21

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With square pair currents and one 80 ps summing pole the third
       harmonic at the limiter is about 13 %, so code 16 lands about
       13 degrees late and DNL reaches 1.55 LSB. A phasor model misses the
       transistors by 5 to 13 degrees.
     - serious
     - Pairs fully switched at every count from 3 to 64 units. Three linear
       poles near 80 ps ahead of the first limiting stage (summing node and
       two buffer stages).
     - ``make blocks`` (third harmonic at the summing node and at the first
       limiting stage, pair proportionality, codes 0 and 16, five corners);
       chain and dnl benches
   * - R2
     - Unit tails sized for 0.5 % matching put 40 to 60 pF on the tail line,
       which the bias budget charges in 130 to 180 ns, so start-up misses
       100 ns and every restart begins with starved units.
     - serious
     - Unit tails sized for 2 % current sigma (about 5 um2, 3 pF on the line).
     - startup bench; ``make blocks`` (line charge time at ss_cold)
   * - R3
     - With ``.ic`` and ``uic`` every bias node starts at 0 V and the divider
       relocks in either half-cycle, so a restart can read a 64 LSB DNL step.
     - serious
     - ``.ic`` without ``uic``. Every run checks the divider state at each
       clock edge, the first included, and fails if it is wrong.
     - divider state check in ``benches/post.py``; the planted wrong-state
       test ``tests/test_divider_state.py``
   * - R4
     - Trim chosen per corner instead of per sample fails 12 to 23 % of
       16-sample runs. Errors after the divider were not budgeted.
     - serious
     - Each sample runs at trim codes 3 and 4 and again at the code that its
       own steps choose.
     - quadrature bench (16 samples), untrimmed and trimmed figures printed
   * - R5
     - The CPU time was undercounted, and the chain alone would take
       43 minutes as one run.
     - serious
     - Chain in four segments run side by side, restarts without ``uic``.
     - simulation rate and bench wall times in ``doc/simulation_rate.rst``
   * - R6
     - Read as two register stages, the logic moves the control lines 8 ns
       after the launching edge, so settling reads about 9 ns.
     - moderate
     - Combinational decoder into one retiming register. Settling is timed
       from the edge that samples the code.
     - ``tests/test_logic_latency.py`` (one-edge latency in Icarus);
       settling bench
   * - R7
     - A linear chain with 100 ps of delay reads 96 LSB of phase error,
       because codes 96 to 127 wrap past 360 degrees.
     - moderate
     - Deviations are wrapped about their circular mean before the mean is
       removed, and each DNL step is wrapped.
     - ``tests/test_phase.py`` (lists across 360 degrees in both directions)

2. Cases from a second reading of the plan
==========================================

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 30 21

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A 4 ns update period is exactly ten carrier periods, so every sign
       flip meets the divider at the same point of its cycle and a slip can
       go unseen.
     - serious
     - The chain bench runs upd_clk at 3.9875 ns, so 32 updates sweep one
       carrier period. The divider state is checked at every clock edge of
       every run and must show at least 50 mV. The selector's crossing
       switches sit on the latch nodes and break before they make.
     - chain bench; divider state check (``tests/test_divider_state.py``);
       divider block bench ``div2_load.sp``, 32 flips held at four corners;
       ``sel_tb.sp``, gap of 41 to 99 ps
   * - C2
     - Direct coupling into the limiter passes pair offsets whole, about
       0.7 to 1.0 degree of quadrature error per pair.
     - serious
     - Not done yet. The buffer is DC-coupled from the summing node to its
       CMOS stage, so nothing removes the offsets. The case holds and is
       worse than estimated: under mismatch the quadrature error reaches 7 to
       45 degrees and some samples lose the carrier. Offset removal ahead of
       the first limiting stage (AC coupling or an offset loop) comes with
       the mismatch work.
     - quadrature bench, 16 samples (CI run of commit dbbf653); listed in
       ``signoff/pending``
   * - C3
     - The listed settling steps end with no current on the flipped pair, so
       the selector's settling never reaches the phase.
     - moderate
     - Steps 16 to 48 and 48 to 80 added; the worst of the six steps is
       reported, and the two steps that only set up the next one are not
       judged.
     - settling bench (2.45 ns at tt, ``signoff sim`` on 2026-12-20, commit
       76b0cf6); ``tests/test_post.py``
   * - C4
     - The settling row used a free bridge delay that the routed logic need
       not meet.
     - moderate
     - One clock-to-output limit (``tco``, 0.7 ns, clock tree included) is
       the bridge delay of every bench with the logic in the loop. The flow
       is to be constrained to it at its slow corner.
     - every transistor bench with the logic; row ``flow_slack`` (R16)

3. Review of the first chain and the revised plan
=================================================

The first chain was run at typical and its waveforms were read. The revised
plan was then reviewed by working cases by hand and with numpy, without
simulating a circuit. The findings below carry the numbers that the review
gave them.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 30 21

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - Every block bench drove and loaded its block with ideal parts, so the
       divider's collapse into its real load and the buffer's lost edges
       first showed in the whole chain.
     - serious
     - Each block bench runs its block inside the whole IP with the code
       lines held by sources, so the block is driven by the real block before
       it and loaded by the real block after it.
     - divider block bench ``benches/blocks/div2_load.sp`` at tt, ss_cold,
       ss_hot and ff_cold; interpolator and buffer block benches
   * - R9
     - A driver between the divider and the selector leaves a PMOS switch in
       series with the pair gates, about 83 fF at ss_cold, so the drivers
       would need about 2.4 mA each and power would reach 9.7 mW.
     - serious
     - The crossing switches sit at the latch outputs and feed one CML driver
       per path inside ``ingrot_interp``, which drives its pair's gates
       directly.
     - pair-gate swing and edges in the interpolator block bench; power row
   * - R10
     - The pair's current density follows its count, so its fundamental per
       unit falls and its phase moves with count. The driver's resistance was
       suspected and does not cause it; the bend is the shared pair's own.
     - serious
     - The law error at the summing node is held within 0.8 LSB. Its mean at
       typical may be folded into the decoder table, and units get their own
       pairs if the spread across corners is too large.
     - pair law and law error in the interpolator block bench; function and
       dnl rows
   * - R11
     - The CPU budget came to about 420 core-minutes, and with the logic in
       the loop a restarted 3 ns run reads the reset state.
     - serious
     - Run table of about 290 core-minutes, aim 200 and cap 360, no run over
       15 minutes. Unit inverters removed. dnl and quadrature hold the code
       with static sources from the operating point on, and the chain keeps
       the logic.
     - core-minutes of every bench in ``doc/simulation_rate.rst``; the 3 ns
       against 8 ns check of ``scripts/accuracy.py``
   * - R12
     - Three 80 ps poles leave 2.2 to 2.8 % third harmonic, above the former
       2 % budget.
     - moderate
     - Third harmonic at most 3 % at the first limiting stage, poles set at
       the fastest corner, smooth INL terms folded into the table where they
       do not fit.
     - third harmonic at the first limiting stage in the interpolator block
       bench
   * - R13
     - d_cosim's logic runs once per ngspice process, so restarted
       transients ran without logic and some hung.
     - serious
     - Restarted benches hold the code with static sources or run each
       transient in its own process. Every bench with the logic in the loop
       fails when the logic has not acted.
     - ``tests/test_logic_check.py``; ``tests/test_code_table.py``; the logic
       check in the chain, settling, power and startup benches
   * - R14
     - Sized on the latch zero crossings, the trim moved the carrier 0.71 to
       0.77 degree a code.
     - minor
     - Trim resistors at 0.70 times.
     - rows ``trim_step`` and ``trim_monotonic``
   * - R15
     - Read at the output's rising edge, a code-dependent duty counted as
       phase: dnl 2.521 LSB at ss_cold, run of 9725579.
     - serious
     - Phase read from the carrier's fundamental; duty and rising edge
       printed beside.
     - rows ``dnl`` and ``function``; ``tests/test_post.py``
   * - R16
     - The routed logic's clock-to-output is 0.857 ns at the slow corner,
       against the 0.7 ns of tco that the benches gave the register.
     - moderate
     - tco raised to 0.9 ns in every bench and in the flow's constraint.
       Settling then read 3.278 ns at ss_cold (``signoff sim``, 2026-12-22).
     - rows ``settling`` and ``flow_slack``
