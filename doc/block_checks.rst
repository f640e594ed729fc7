============================
ingrot block checks
============================

1. Runs
=======

The tables below are the output of ``make blocks`` (``scripts/block_checks.py``),
run on 2026-12-20 on the sources of commit 744134a, one ngspice thread a run. They
cover the design-review findings on the interpolator's harmonics and pair
proportionality (at codes 0 and 16, that is counts 0 and 32, at four corners and
at ff_cold with high resistors), the charge time of the unit-tail line at
ss_cold and the operating points of every current stack at ss_cold.
The selector carries no current and has no stack. Third harmonics are shares of
the fundamental of the differential signal. The limiter figure is taken at the
gates of the buffer's first limiting stage, after the AC coupling, with the
real buffer as the interpolator's load. A pair ratio is the pair's mean current
over its count times 15.625 uA, and the per-unit fundamental is the pair
current's fundamental over its count (an empty pair divides by one unit).

2. Results
==========

Interpolator and buffer at codes 0 and 16 (counts 0 and 32)
-----------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - run
     - sum_third_pct
     - limiter_third_pct
     - pair_a_ratio
     - pair_b_ratio
     - pair_a_h1_unit_ua
     - pair_b_h1_unit_ua
   * - tt_count0
     - 8.264
     - 0.4754
     - 1
     - 0.02202
     - 18.58
     - 0.5717
   * - tt_count32
     - 7.862
     - 1.72
     - 1.019
     - 1.018
     - 21.22
     - 20.85
   * - ss_cold_count0
     - 6.618
     - 1.326
     - 0.9014
     - 0.0004239
     - 17.34
     - 0.01139
   * - ss_cold_count32
     - 5.716
     - 2.06
     - 0.9227
     - 0.9217
     - 19.79
     - 19.54
   * - ss_hot_count0
     - 6.527
     - 1.686
     - 0.9404
     - 0.02665
     - 16.45
     - 0.6846
   * - ss_hot_count32
     - 5.873
     - 2.722
     - 0.9601
     - 0.9592
     - 19.43
     - 18.94
   * - ff_cold_count0
     - 9.96
     - 0.6078
     - 1.064
     - 0.01166
     - 20.48
     - 0.3079
   * - ff_cold_count32
     - 9.732
     - 1.55
     - 1.083
     - 1.082
     - 22.9
     - 22.65
   * - ff_cold_rhigh_count0
     - 9.396
     - 0.4248
     - 1.064
     - 0.05382
     - 20.45
     - 1.446
   * - ff_cold_rhigh_count32
     - 9.149
     - 1.873
     - 1.084
     - 1.083
     - 22.94
     - 22.61

Unit-tail line charge after a supply ramp
-----------------------------------------

.. list-table::
   :header-rows: 1

   * - run
     - line_charge_ns
     - current_charge_ns
     - total_current
   * - ss_cold
     - 19.9
     - 40.15
     - 0.0001716

Operating points of the interpolator stack at ss_cold
-----------------------------------------------------

.. list-table::
   :header-rows: 1

   * - run
     - source_a_op
     - source_b_op
     - tail0_op
     - tail63_op
     - tail0_min
     - tail63_min
   * - ss_cold_count0
     - 0.2936
     - 0.6905
     - 0.2547
     - 0.2547
     - 0.2318
     - 0.2318
   * - ss_cold_count32
     - 0.3548
     - 0.3548
     - 0.2958
     - 0.2958
     - 0.2731
     - 0.274

Operating points of the divider stack at ss_cold
------------------------------------------------

.. list-table::
   :header-rows: 1

   * - run
     - vds_clock_m
     - vds_tail_m
     - vds_clock_s
     - vds_tail_s
     - tail_overdrive
     - tail_vdsat
   * - ss_cold
     - 0.07555
     - 0.1717
     - 0.07362
     - 0.1692
     - 0.1514
     - 0.1557

Operating points of the buffer stacks at ss_cold
------------------------------------------------

.. list-table::
   :header-rows: 1

   * - run
     - stage1_tail_vds
     - stage2_tail_vds
     - limiter1_tail_vds
     - limiter4_tail_vds
     - cml_tail_vds
     - tail_vdsat
   * - ss_cold
     - 0.3168
     - 0.2884
     - 0.221
     - 0.2305
     - 0.216
     - 0.134

3. Findings
===========

The third harmonic at the first limiting stage stays under 2 % at tt, ff_cold
and ff_cold with high resistors, and exceeds it at count 32 at ss_cold
(2.06 %) and ss_hot (2.72 %), where the summing-node and buffer poles are fast
against their nominal 80 ps less than the harmonic needs. That is a miss of the
plan's budget and is listed with the chain rows. The per-unit fundamental of a pair rises by 10 to 14 % from 64
to 32 units at every corner, so the pairs are not fully switched at 1 mA. That
bends the phase law (``doc/failures/interp_law.rst``). Every tail keeps at
least 60 mV above its saturation voltage at ss_cold, except the divider's,
whose overdrive of 0.151 V sits just under its Vdsat of 0.156 V at the clock
peak.
