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
section 2.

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
       every run. The selector's switch drive breaks before it makes.
     - chain bench; divider state check
   * - C2
     - Direct coupling into the limiter passes pair offsets whole, about
       0.7 to 1.0 degree of quadrature error per pair.
     - serious
     - The filtered sum is AC-coupled into the first limiting stage with
       kit MIM capacitors, time constant near 0.5 ns.
     - buffer block bench (3 mV offset run); quadrature bench
   * - C3
     - The listed settling steps end with no current on the flipped pair, so
       the selector's settling never reaches the phase.
     - moderate
     - Steps 16 to 48 and 48 to 80 added; the worst step is reported.
     - settling bench
   * - C4
     - The settling row used a free bridge delay that the routed logic need
       not meet.
     - moderate
     - One clock-to-output limit (``tco``, 0.7 ns, clock tree included) is
       the bridge delay of every bench. The flow is to be constrained to it.
     - every transistor bench; the flow, when built
