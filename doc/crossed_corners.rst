======================
ingrot crossed corners
======================

.. This file is written by scripts/crossed.py; edit that script, not this file. The words
   "before the interpolator core was drawn" in section 1 were added after its run on the
   work tree of commit a8004e7, and a rerun drops them.

1. Corners
==========

The locked corners pair slow MOS with low supply and fast MOS with high supply, each with
resistors and capacitors at the matching end. The specification's ranges (1.08 to 1.32 V,
-40 to 85 C) also allow the crossings below, which every block must survive before the
corners count as closed. The locked corners stay as they are.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - vdd (V)
     - Temperature (C)
     - Resistors, capacitors
   * - ss_cold_1v32
     - ss
     - 1.32
     - -40
     - wcs, wcs
   * - ff_hot_1v08
     - ff
     - 1.08
     - 85
     - bcs, bcs
   * - ss_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs, bcs
   * - ss_hot_bcs
     - ss
     - 1.08
     - 85
     - bcs, bcs
   * - ff_cold_wcs
     - ff
     - 1.32
     - -40
     - wcs, wcs

Each block's shortest testbench was run on 2026-12-21, on the work tree of commit a8004e7 (with local changes), before the interpolator core was drawn, with
``scripts/blocksim.py`` (one ngspice thread, each deck's own integration settings, two
processes at a time), in the run folders ``build/blocks/DECK-CORNER_crossed``. CI does
not repeat these runs.

Every run here uses the interpolator core's schematic, not the drawn core's extraction. On
the drawn core the duty at ss_hot_bcs strays further from 50 % at the middle of a quadrant,
and the swing there is lower.

2. Blocks
=========

Divider
-------

The divider alone is clocked by the bench source, biased by 40 uA and loaded by 25 fF on each latch node, at trim code 3. These loads are estimates, so section 3 gives the latch swing in company.
The table gives the figures of ``benches/blocks/div2_tb.sp`` and their verdicts.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_1v32
     - ff_hot_1v08
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_cold_wcs
   * - state_ok
     - 1
     - 1
     - 1
     - 1
     - 1
   * - i_swing
     - 0.417
     - 0.3074
     - 0.3092
     - 0.2886
     - 0.442
   * - q_swing
     - 0.4168
     - 0.3075
     - 0.3091
     - 0.2887
     - 0.4419
   * - lag_deg
     - 89.67
     - 89.69
     - 89.68
     - 89.65
     - 89.67
   * - i_duty
     - 0.5
     - 0.5
     - 0.5
     - 0.5
     - 0.5
   * - vds_clock_m
     - 0.07115
     - 0.06643
     - 0.05644
     - 0.06313
     - 0.07638
   * - vds_tail_m
     - 0.3463
     - 0.3076
     - 0.1944
     - 0.2261
     - 0.4158
   * - vds_clock_s
     - 0.05538
     - 0.05217
     - 0.04486
     - 0.04995
     - 0.05893
   * - vds_tail_s
     - 0.3408
     - 0.3005
     - 0.1895
     - 0.2209
     - 0.4092
   * - tail_vdsat
     - 0.1249
     - 0.1809
     - 0.1248
     - 0.1807
     - 0.1256
   * - state held at the first clock edge
     - pass
     - pass
     - pass
     - pass
     - pass
   * - latch swing about 0.3 V (at least 0.3 V)
     - pass
     - pass
     - pass
     - FAIL
     - pass
   * - skew at trim code 3 within the trim range (-0.25 +- 1.75 deg)
     - pass
     - pass
     - pass
     - pass
     - pass
   * - tails at or above vdsat at the clock peak
     - pass
     - pass
     - pass
     - pass
     - pass

Selector
--------

The whole IP with 32 units on each pair gives the delays of the straight and crossed paths and the break-before-make gap when both signs flip.
The table gives the figures of ``benches/blocks/sel_tb.sp`` and their verdicts.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_1v32
     - ff_hot_1v08
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_cold_wcs
   * - straight_i_ps
     - 13.51
     - 13.81
     - 18.31
     - 19.67
     - 10.23
   * - crossed_i_ps
     - 13.51
     - 13.81
     - 18.31
     - 19.67
     - 10.23
   * - mismatch_i_deg
     - 0
     - 0.00045
     - 0.00045
     - 0.00063
     - 0.00072
   * - mismatch_q_deg
     - 0.00018
     - 0
     - 0.00045
     - 0.00045
     - 0
   * - gap_i_ps
     - 57.02
     - 63.27
     - 99.55
     - 95.58
     - 41.05
   * - gap_q_ps
     - 57.74
     - 63.51
     - 99.67
     - 95.68
     - 41.82
   * - gate_high_min_i
     - 1.146
     - 0.9234
     - 0.9845
     - 0.9555
     - 1.126
   * - gate_high_min_q
     - 1.144
     - 0.9239
     - 0.9776
     - 0.9487
     - 1.128
   * - straight and crossed paths within 0.1 deg
     - pass
     - pass
     - pass
     - pass
     - pass
   * - break before make
     - pass
     - pass
     - pass
     - pass
     - pass

Interpolator
------------

The whole IP with 32 units on each pair gives the lowest drain voltage of the unit and driver tails over a carrier period against their saturation voltage.
The table gives the figures of ``benches/blocks/interp_tb.sp`` and their verdicts.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_1v32
     - ff_hot_1v08
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_cold_wcs
   * - tail0_min
     - 0.2821
     - 0.2176
     - 0.1452
     - 0.1651
     - 0.323
   * - tail63_min
     - 0.2841
     - 0.2187
     - 0.1458
     - 0.1655
     - 0.3262
   * - tail_vdsat
     - 0.1491
     - 0.2136
     - 0.1445
     - 0.2102
     - 0.152
   * - source_a_min
     - 0.2993
     - 0.2385
     - 0.1623
     - 0.1844
     - 0.3415
   * - source_b_min
     - 0.2972
     - 0.2373
     - 0.1616
     - 0.1841
     - 0.3383
   * - driver_vds_min
     - 0.2964
     - 0.2399
     - 0.1599
     - 0.1805
     - 0.3395
   * - driver_vdsat
     - 0.1348
     - 0.1949
     - 0.1317
     - 0.1921
     - 0.1374
   * - driver_tail_ua
     - 703.6
     - 726.6
     - 593.9
     - 628.9
     - 803.1
   * - gate_high
     - 1.226
     - 0.9337
     - 0.979
     - 0.929
     - 1.216
   * - unit tails at or above vdsat over the period
     - pass
     - pass
     - pass
     - FAIL
     - pass
   * - driver tails at or above vdsat over the period
     - pass
     - pass
     - pass
     - FAIL
     - pass

Buffer
------

The whole IP steps from code 16 to code 48, which flips sign_i alone. The output's rising edge 3.3 ns after the sampling edge is compared with its final phase.
The table gives the figures of ``benches/blocks/buf_step.sp`` and their verdicts.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_1v32
     - ff_hot_1v08
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_cold_wcs
   * - edge_at_target_ns
     - 3.612
     - 3.565
     - 3.653
     - 3.64
     - 3.552
   * - error_at_target_lsb
     - 0.0112
     - 0.0096
     - 0.0192
     - 0.0128
     - 0.008
   * - settle_1lsb_ns
     - 2.409
     - 1.693
     - 2.457
     - 2.447
     - 1.961
   * - within 0.1 LSB 3.3 ns after the sampling edge
     - pass
     - pass
     - pass
     - pass
     - pass
   * - every edge within 1 LSB by 3.3 ns (specification)
     - pass
     - pass
     - pass
     - pass
     - pass

Bias
----

The whole IP at code 21 starts from a 10 ns supply ramp. The times (from the start of the ramp) are those after which the bias input, the unit-tail line, the latch swing and the carrier hold their final values. The bias block's own bias_tb.sp is not run, because it loads the block with local diodes of earlier designs.
The table gives the figures of ``benches/blocks/interp_ramp.sp`` and their verdicts.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_1v32
     - ff_hot_1v08
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_cold_wcs
   * - input_ns
     - 43.6
     - 46
     - 37.2
     - 44
     - 43.6
   * - line_ns
     - 46
     - 48.8
     - 40.4
     - 47.2
     - 46.4
   * - line_fine_ns
     - 54
     - 55.6
     - 49.6
     - 54.8
     - 54
   * - divide_ns
     - 14.4
     - 23.2
     - 26
     - 36.8
     - 12.4
   * - carrier_ns
     - 15.2
     - 24
     - 26.4
     - 37.2
     - 13.6
   * - phase_ns
     - 45.2
     - 43.6
     - 38.4
     - 38
     - 45.6
   * - unit-tail line within 2 mV 40 ns after vdd passes 90 %
     - pass
     - pass
     - pass
     - pass
     - pass
   * - carrier within 1 LSB of its final phase by 100 ns (specification)
     - pass
     - pass
     - pass
     - pass
     - pass

3. Whole IP
===========

Held codes
----------

Codes 0, 16 and 32 of the dnl bench's circuit are each held for 3.5 ns from their own operating point, and read in the last 0.8 ns as the dnl bench reads them. The steps of the output and of the summing node are 16 LSB each when ideal.
The table gives the figures of ``build/crossed/ip_held.sp`` and their verdicts.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_1v32
     - ff_hot_1v08
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_cold_wcs
   * - out_step_0_16_lsb
     - 16.79
     - 16.73
     - 16.16
     - 14.86
     - 16.93
   * - out_step_16_32_lsb
     - 15.29
     - 15.35
     - 15.92
     - 17.22
     - 15.16
   * - sum_step_0_16_lsb
     - 16.27
     - 16.89
     - 16.75
     - 16.81
     - 16.08
   * - sum_step_16_32_lsb
     - 15.88
     - 15.21
     - 15.36
     - 15.29
     - 16.08
   * - swing_min_pct
     - 107.4
     - 105.6
     - 109.3
     - 105.4
     - 105.9
   * - duty_min_pct
     - 46.1
     - 48.79
     - 54.51
     - 54.36
     - 46.9
   * - duty_max_pct
     - 46.17
     - 48.96
     - 55.54
     - 58.42
     - 47.04
   * - latch_swing_v
     - 0.3655
     - 0.2498
     - 0.2365
     - 0.2002
     - 0.4113
   * - divider state held and a carrier at every code
     - pass
     - pass
     - pass
     - pass
     - pass
   * - output swing at least 80 % of vdd (specification)
     - pass
     - pass
     - pass
     - pass
     - pass
   * - I latch swing in company about 0.3 V (at least 0.3 V)
     - pass
     - FAIL
     - FAIL
     - FAIL
     - pass
   * - duty cycle within 50 +- 5 % in the last 0.8 ns
     - pass
     - pass
     - FAIL
     - FAIL
     - pass

4. Misses
=========

The runs below missed a target or gave no figures.

* Divider at ss_hot_bcs: latch swing about 0.3 V (at least 0.3 V)
* Interpolator at ss_hot_bcs: unit tails at or above vdsat over the period
* Interpolator at ss_hot_bcs: driver tails at or above vdsat over the period
* Held codes at ff_hot_1v08: I latch swing in company about 0.3 V (at least 0.3 V)
* Held codes at ss_cold_bcs: I latch swing in company about 0.3 V (at least 0.3 V)
* Held codes at ss_cold_bcs: duty cycle within 50 +- 5 % in the last 0.8 ns
* Held codes at ss_hot_bcs: I latch swing in company about 0.3 V (at least 0.3 V)
* Held codes at ss_hot_bcs: duty cycle within 50 +- 5 % in the last 0.8 ns
