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

CI_TIMES
