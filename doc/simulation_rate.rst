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
whole ``.ci/run`` of commit 30dc36c on a clean clone with an empty HOME
(2026-12-21, started at 23:36, 50.4 minutes on this machine's eight cores),
read from its run folders by ``scripts/core_minutes.py``, beside the run of
commit 9725579 (started at 20:12, 53.5 minutes). Both ran the same circuits
and decks; the later run reads the dnl and chain phases in the carrier's
fundamental. A clean-clone run of commit f6b3c9d (started at 21:23, 42.3
minutes), on the circuits and decks of 9725579, took 280.9 core-minutes with
its longest run 9.1 minutes (dnl). A core-minute here is a minute of one
ngspice process's wall time, with eight runs side by side.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Core-minutes, 30dc36c
     - Longest run (min), 30dc36c
     - Core-minutes, 9725579
   * - chain
     - 16
     - 135.9
     - 8.7
     - 145.1
   * - quadrature
     - 16
     - 62.6
     - 4.3
     - 66.4
   * - dnl
     - 4
     - 44.5
     - 11.5
     - 48.2
   * - trim
     - 4
     - 17.8
     - 4.7
     - 18.9
   * - settling
     - 4
     - 17.4
     - 4.5
     - 17.4
   * - startup
     - 4
     - 18.0
     - 4.7
     - 18.9
   * - power
     - 1
     - 1.6
     - 1.6
     - 1.5
   * - planted circuit fault (settling at four corners)
     - 4
     - 16.7
     - 4.3
     - 17.6
   * - core (drawn core's own configuration)
     - 4
     - 22.9
     - 6.0
     - 24.4
   * - Total
     - 57
     - 337.3
     -
     - 358.4

In the run of 30dc36c the spec check of the whole IP took 2298 s and its
fault 263 s, and the drawn core's configuration 367 s for its four core runs
(its layout fault is caught by LVS, with no simulation). The count moves
with the machine's state: the run of e9f0df8 took 198.8 core-minutes for the
same benches less trim, and the benches that it shares with the run of
9725579 took 1.6 to 1.9 times as long there. The total of 337.3 is under the
plan's cap of 360 core-minutes, and the longest run (dnl, 11.5 minutes) is
under 15, but the aim of 200 is far off: a machine of two cores would need
about three hours for the sign-off alone. The run table therefore stays in
``signoff/pending``. The run of commit e623a73 took 256.3 core-minutes and
the run of commit fb5bbcd, on the schematics, 241.7 by the same count.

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

The chain's 16 runs are 40 % of the total. Each took about 9.1 minutes
for 132 ns at a 6 ps step in the run of 9725579, and its rate follows the number of MOS devices,
of which the 64 units take 192. Every quadrature sample of this run chose
trim code 0 or 7, so each ran twelve held codes. A sample within the trim
range would run eight to twelve.
