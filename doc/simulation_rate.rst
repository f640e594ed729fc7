=======================
ingrot simulation rate
=======================

1. Integration settings
=======================

The whole IP (408 MOS devices at commit 4398755, of which 239 are in the
interpolator with its drivers and 92 in the divider, 28 of them added to the
divider's trim select after the runs below) was run at tt with candidate integration settings, and each was
compared with a gear run at a 2 ps maximum step (``scripts/accuracy.py``,
run on 2026-12-20 at 22:52 on the sources of commit 2b8b8d9, three ngspice
processes side by side while two more simulations shared the machine). A held
run is code 16 from its own operating point with static register outputs, as
the dnl and quadrature benches run it. A chain run is the first six slots of
chain segment 0 (36.1 ns) with the logic in the loop. The difference is the
largest change of a measured phase.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time (s)
     - Rate (s/ns, loading included)
     - Difference from gear, 2 ps (LSB)
   * - held, gear, 4 ps
     - 15.3
     - 5.10
     - 0.209
   * - held, trap, 4 ps
     - 16.4
     - 5.48
     - 0.004
   * - held, trap, 6 ps
     - 12.6
     - 4.19
     - 0.092
   * - chain, gear, 4 ps
     - 250.1
     - 6.92
     - 0.153
   * - chain, trap, 4 ps
     - 201.5
     - 5.58
     - 0.019
   * - chain, trap, 6 ps
     - 168.7
     - 4.67
     - 0.052

Gear at 4 ps misses both bounds (0.05 LSB for held codes and 0.15 LSB for the
chain), so the benches run trap: at a 4 ps step for dnl and quadrature, which
need 0.05 LSB, and at a 6 ps step for chain, settling, power and startup,
which need 0.15 LSB. Every bench runs at reltol 1e-4.

The chain runs above had trtol at 1, because ngspice lowers it for a circuit
with XSPICE devices (failure note "xspice_trtol"). The benches with the logic
now keep it at 7, like the held-code benches. Rerun with the divider of commit
4398755 at tt (2026-12-20 at 00:09), against a gear run at 2 ps with trtol 1:

.. list-table::
   :header-rows: 1

   * - Run, trtol 7
     - Wall time (s)
     - Rate (s/ns, loading included)
     - Difference from gear, 2 ps (LSB)
   * - chain, trap, 4 ps
     - 179.0
     - 4.95
     - 0.006
   * - chain, trap, 6 ps
     - 135.0
     - 3.73
     - 0.096

2. Length of a held-code run
============================

A held code's phase is the mean of its rising edges in the last 0.8 ns of its
run. At tt, code 16 and trap at 4 ps, a 3 ns run read 0.253 LSB from an 8 ns
run and a 4.6 ns run 0.027 LSB (held runs of ``scripts/accuracy.py``'s deck,
2026-12-20 at 23:14, commit 2b8b8d9). The output settles from its operating
point with a time constant of about 0.6 ns, set by the self-biased CMOS stage
of the buffer while the last limiting stage is settled after 2 ns. The dnl and
quadrature benches therefore run 4.6 ns a code. The dnl bench runs its 33 codes
in three ngspice processes side by side, because one process took 13 minutes
at tt on a shared machine, close to the 15-minute limit of a run.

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
