=======================
ingrot simulation rate
=======================

1. Integration settings
=======================

The whole IP (356 MOS devices at commit 3a76938: 242 in the interpolator
with its drivers, 42 in the buffer, 33 in the divider, 32 in the selector and
7 in the bias) was run at tt with the benches' settings and each run was
compared with a gear run at a 2 ps maximum step and reltol 1e-4
(``scripts/accuracy.py``, 2026-12-21 at 04:27, commit 3a76938, three ngspice
processes side by side while one more simulation shared the machine). A held
run is code 16 from its own operating point with static register outputs, as
the dnl and quadrature benches run it. A chain run is the first six slots of
chain segment 0 (28.5 ns) with the logic in the loop. The difference is the
largest change of a measured phase.

.. list-table::
   :header-rows: 1

   * - Run, reltol 1e-3
     - Wall time (s)
     - Rate (s/ns, loading included)
     - Difference from gear, 2 ps (LSB)
   * - held, trap, 4 ps
     - 12.3
     - 3.50
     - 0.003
   * - held, trap, 6 ps
     - 13.1
     - 3.73
     - 0.096
   * - chain, trap, 4 ps
     - 123.4
     - 4.34
     - 0.006
   * - chain, trap, 6 ps
     - 89.4
     - 3.14
     - 0.104

In the same run a held code of 3.5 ns read 0.011 LSB from one of 8 ns (trap
at 4 ps), within the 0.05 LSB that the held-code benches need.

The benches run trap at a 4 ps step for dnl and quadrature, which need
0.05 LSB, and at a 6 ps step for chain, settling, power and startup, which
need 0.15 LSB. A chain run at 6.5 ps read 0.138 LSB and one at 7 ps
0.171 LSB on the sources of commit 9f313f5 (2026-12-21 at 03:14), so 6 ps is
kept. The error of a larger step is a delay common to every edge (its spread
over the six slots was 0.009 LSB at 6 ps and 0.015 LSB at 7 ps), which the
phase-error and DNL figures remove with their mean, but the step is chosen on
the crossings themselves. Gear at 6 and 8 ps with a higher maximum order
read 0.53 and 0.98 LSB on a held code. Every bench runs at reltol 1e-3,
which took 14% fewer iterations than 1e-4 at the same crossings (0.0035
against 0.0036 LSB on a held code). The solver options KLU and bypass did
not change the rate. A profile of a held run gave 65% of the time to the
PSP model's evaluation with its mathematics library calls, so the rate
follows the number of MOS devices. The divider's trim was reworked with that
in mind, which took the divider from 92 to 33 devices.

The benches with the logic keep trtol at 7, because ngspice lowers it for a
circuit with XSPICE devices (failure note "xspice_trtol").

2. Length of a held-code run
============================

The dnl bench reads a held code's phase from the carrier's fundamental over
the last 0.8 ns (two carrier periods) of its run. Read from the mean of the
rising edges in that window, at tt, code 16, trap at 4 ps, the window ending
at 3, 3.5 and 4 ns read -0.015, +0.012 and +0.016 LSB from the window ending
at 8 ns, and at ss_cold +0.534, -0.003 and -0.024 LSB
(``benches/blocks/interp_hold.sp``, tag ``_final``, after the buffer's and
the interpolator's tail lines were given diodes of their own, notes
"buffer_tail_line" and "interp_tail_line"). At ss_cold the carrier's first
lobe holds the limiters until about 1.2 ns, so a 3 ns run is too short
there. The dnl and quadrature benches run 3.5 ns a code, and the dnl bench
runs its 33 codes in one ngspice process. The check of
``scripts/accuracy.py`` for that length is in section 1.

The trim bench runs codes 0 and 32 at its eight trim codes in one process,
3.5 ns each, and reads the fundamental over the last three carrier periods.
At tt a 6 ns run of trim codes 0, 3, 4 and 7 read a mean step of 0.704
degree over 3.6 to 6.0 ns and 0.710 degree over 2.3 to 3.5 ns, on the
divider before its trim resistors were scaled (the bench's own deck
lengthened to 6 ns, run once outside the sign-off on 2026-12-21; its folder
was not kept).

3. Benches and CI
=================

Every deck's control block ends with ``quit``, because ngspice in batch mode
otherwise runs the analysis again after the control block (failure note
"batch_rerun"). Every run of a bench is one ngspice process with one thread,
so a bench never holds more cores than signoff gives it. The chain, settling
and power sequences clear the logic's reset synchronizer with two update
edges 0.2 ns apart and sample their first code at 0.5 ns, which took 7.7 ns
off each of their runs.

The drawn interpolator core runs in every bench as its reduced extraction
(242 MOS devices and 1799 fF of wiring, note "The extracted core ran 1.7 times
slower than its schematic"). A held code of 3.5 ns at tt took 22.4 s with it
against 17.6 s on the schematic and 30.2 s with Magic's own netlist of the
first cut (462 devices) (``build/blocks/hold_*-tt_speed``, 2026-12-21).

The table below gives each bench's runs, core-minutes and longest run in the
whole ``.ci/run`` of commit 923c396 on a clean clone with an empty HOME
(2026-12-22, started at 05:58, 31 minutes on this machine's eight cores),
read from its run folders by ``scripts/core_minutes.py``, beside the run of
commit 30dc36c (2026-12-21, started at 23:36, 50.4 minutes). The circuits are
those of 30dc36c, with the logic's clock-to-output raised from 0.7 to 0.9 ns
in every bench. A core-minute here is a minute of one ngspice process's wall
time, with eight runs side by side. The logic and flow benches write no
ngspice deck, so their wall time counts as one core.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Core-minutes, 923c396
     - Longest run (min), 923c396
     - Core-minutes, 30dc36c
   * - chain
     - 16
     - 60.5
     - 4.3
     - 135.9
   * - quadrature
     - 16
     - 27.0
     - 1.9
     - 62.6
   * - dnl
     - 4
     - 19.1
     - 5.1
     - 44.5
   * - model
     - 4
     - 8.9
     - 2.5
     - not run
   * - trim
     - 4
     - 7.6
     - 2.1
     - 17.8
   * - settling
     - 4
     - 6.9
     - 1.8
     - 17.4
   * - startup
     - 4
     - 7.7
     - 2.1
     - 18.0
   * - power
     - 1
     - 0.6
     - 0.6
     - 1.6
   * - flow (logic's OpenROAD flow, one core)
     - 1
     - 1.5
     - 1.5
     - not run
   * - logic (Icarus)
     - 1
     - 0.1
     - 0.1
     - not run
   * - planted fault in the buffer (settling at four corners)
     - 4
     - 6.7
     - 1.9
     - 16.7
   * - planted fault in the selector (model at four corners)
     - 4
     - 8.7
     - 2.3
     - not run
   * - planted fault in the logic (logic bench)
     - 1
     - 0.1
     - 0.1
     - not run
   * - core (drawn core's own configuration)
     - 4
     - 9.2
     - 2.5
     - 22.9
   * - Total
     - 68
     - 164.6
     -
     - 337.3

In the run of 923c396 the spec check of the whole IP took 1124 s and its three
faults 270 s. The same benches took about half the core-minutes of the run of
30dc36c (chain 60.5 against 135.9, dnl 19.1 against 44.5), on the same
circuits and decks but for the clock-to-output. The count moves that much
with the machine's state: the run of e9f0df8 took 198.8 core-minutes for the
same benches less trim, and the run of 9725579 took 358.4. The total of
164.6 is under the aim of 200 core-minutes and the longest run (dnl, 5.1
minutes) under 15, but the runs of 30dc36c and 9725579 would have missed the
aim by two thirds, so the run table stays in ``signoff/pending`` until the
count holds on a slower day.

The earlier whole run (commit dbbf653) took 483.5 core-minutes. The changes
that brought it down, in the order they were made and measured, are these:

- reltol 1e-3 in place of 1e-4, and a study of the step, which kept 4 and
  6 ps (section 1);
- the divider's trim rebuilt as current steering (92 to 33 MOS devices), which
  also lets the IP start at the slow corners;
- held codes of 3.5 ns in place of 4.6 ns after the buffer's and the
  interpolator's tail lines were given diodes of their own, one process for
  the dnl bench, the quick reset edges, and a quadrature sample that reuses
  its trim code 3 or 4 runs when it chooses one of them;
- the drawn core's extraction reduced to one instance per device.

The chain's 16 runs are 37 % of the total. Each took about 9.1 minutes
for 132 ns at a 6 ps step in the run of 9725579, and its rate follows the number of MOS devices,
of which the 64 units take 192. Every quadrature sample of this run chose
trim code 0 or 7, so each ran twelve held codes. A sample within the trim
range would run eight to twelve.
