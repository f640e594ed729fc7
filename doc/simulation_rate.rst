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

A held code's phase is the mean of its rising edges in the last 0.8 ns of its
run. At tt, code 16, trap at 4 ps, the window ending at 3, 3.5 and 4 ns read
-0.015, +0.012 and +0.016 LSB from the window ending at 8 ns, and at ss_cold
+0.534, -0.003 and -0.024 LSB (``benches/blocks/interp_hold.sp``, tag
``_final``, after the buffer's and the interpolator's tail lines were given
diodes of their own, notes "buffer_tail_line" and "interp_tail_line"). At
ss_cold the carrier's first lobe holds the limiters until about 1.2 ns, so a
3 ns run is too short there. The dnl and quadrature benches run 3.5 ns a
code, and the dnl bench runs its 33 codes in one ngspice process. The check
of ``scripts/accuracy.py`` for that length is in section 1.

3. Benches and CI
=================

Every deck's control block ends with ``quit``, because ngspice in batch mode
otherwise runs the analysis again after the control block (failure note
"batch_rerun"); the rates measured on the first chain through ``signoff sim``
were twice the real ones for that reason.

The table below gives each bench's runs, core-minutes and longest run in the
whole ``.ci/run`` of commit dbbf653 on a clean clone with an empty HOME
(2026-12-20, started at 00:28, this machine's 8 cores), read from its run
folders by ``scripts/core_minutes.py``. A core-minute here is a minute of one
ngspice process's wall time. The dnl bench then ran three processes a run, so
up to sixteen processes shared the eight cores while it ran, and the figures
of the runs that overlapped it are stretched by up to a factor of two. The
faults row was read before its runs had finished.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Core-minutes
     - Longest run (min)
   * - chain
     - 16
     - 172.3
     - 15.0 (ff_cold segment 3, stopped at its limit)
   * - dnl
     - 4
     - 132.9
     - 11.7
   * - quadrature
     - 16
     - 118.8
     - 9.6
   * - settling
     - 4
     - 29.6
     - 8.2
   * - startup
     - 4
     - 26.9
     - 7.1
   * - power
     - 1
     - 3.0
     - 3.0
   * - Total without the faults
     - 49
     - 483.5
     -

The spec check took 3191 s, which is 425 core-minutes of the machine. Both
figures are over the cap of 360 core-minutes, and one chain run reached the
15-minute limit, so the run table is not met yet and is listed in
``signoff/pending``. The chain runs took 9.0 to 9.6 minutes with eight of
them side by side and nothing else, and the ff_cold runs 14.3 to 15.0 minutes
while the dnl runs overlapped them. The chain bench no longer writes the
waveforms of its inner nodes, because the ff_cold run was stopped while it
wrote its files (those nodes are saved for a run read by eye with
``scripts/plot_waves.py``). The largest remaining costs are the 33 held codes of 4.6 ns in dnl and
the twelve in each quadrature sample.
