=====================
ingrot simulation rate
=====================

1. Rate of the whole chain
==========================

The whole chain (about 620 devices: 460 in the interpolator, 66 in the
divider, 32 in the selector, the buffer and the bias) was simulated at tt on
one ngspice thread, with the logic in d_cosim. The rate depends mostly on the
largest time step, because the phase measurement needs the carrier edges on a
fine grid. The runs below were made on this machine on 2026-12-20 while other
simulations shared its cores, so they are upper bounds.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - Wall time
     - Rate
   * - chain segment 0, ``signoff sim`` (reltol 1e-4, step at most 10 ps)
     - 139.8 ns
     - 17.7 min
     - 7.6 s/ns
   * - first 12 ns of a chain segment (reltol 1e-4, step at most 4 ps)
     - 12 ns
     - 69 s, of which about 5 s loading
     - 5.3 s/ns
   * - the same (reltol 1e-3, step at most 4 ps)
     - 12 ns
     - 62 s
     - 4.8 s/ns
   * - the same (reltol 1e-3, step at most 10 ps)
     - 12 ns
     - 42 s
     - 3.1 s/ns

Against the run at reltol 1e-4 with a 4 ps step, the zero crossings of the
summing node moved by at most 0.07 ps at reltol 1e-3 with a 4 ps step, 0.45 ps
at reltol 1e-4 with a 10 ps step and 1.96 ps at reltol 1e-3 with a 10 ps step.
The benches therefore run at reltol 1e-4 with a 4 ps step, which costs about
5 s per simulated nanosecond.

2. Benches and CI
=================

One run of ``.ci/run`` on a clean clone of commit 1d9d833, with an empty HOME,
started at 14:17 on 2026-12-20 on this machine's 8 cores while two other
simulations shared them. Its 16 chain runs of about 140 ns took 20 to
30 minutes each, the four dnl runs (33 restarts of 8.5 ns) more than
45 minutes each, and the 16 quadrature samples about 6 minutes each. It had
not finished after 100 minutes, when the session had to stop, so CI's wall
time is above 100 minutes on a shared machine. CI's aim of 30 minutes is not
reached; the corner work has to shorten the dnl restarts or split them.
