======================
ingrot crossed corners
======================

.. This file is written by scripts/crossed.py; edit that script, not this file.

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

Each block's shortest testbench was run on 2026-12-22, on the work tree of commit 0f2091e, with
``scripts/blocksim.py`` (one ngspice thread, each deck's own integration settings, two
processes at a time), in the run folders ``build/blocks/DECK-CORNER_crossed``. CI does
not repeat these runs.

Every deck that holds the interpolator core, the held codes too, runs the drawn core's
reduced extraction, as the whole IP's sign-off does, with the other blocks from their
schematics. The divider's own bench holds no core.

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
     - 0.4165
     - 0.3065
     - 0.3085
     - 0.2877
     - 0.4414
   * - q_swing
     - 0.4164
     - 0.3066
     - 0.3085
     - 0.2878
     - 0.4414
   * - lag_deg
     - 89.76
     - 89.77
     - 89.77
     - 89.75
     - 89.75
   * - i_duty
     - 0.5
     - 0.5
     - 0.5
     - 0.5
     - 0.5
   * - vds_clock_m
     - 0.07001
     - 0.06553
     - 0.05549
     - 0.06209
     - 0.07524
   * - vds_tail_m
     - 0.3478
     - 0.3088
     - 0.1958
     - 0.2275
     - 0.4172
   * - vds_clock_s
     - 0.05451
     - 0.05148
     - 0.04412
     - 0.04914
     - 0.05806
   * - vds_tail_s
     - 0.3421
     - 0.3017
     - 0.1907
     - 0.2222
     - 0.4105
   * - tail_vdsat
     - 0.1249
     - 0.1809
     - 0.1248
     - 0.1807
     - 0.1255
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
     - 13.27
     - 13.68
     - 18.17
     - 19.64
     - 9.96
   * - crossed_i_ps
     - 13.27
     - 13.68
     - 18.17
     - 19.64
     - 9.96
   * - mismatch_i_deg
     - 0.00045
     - 0.00018
     - 0.00072
     - 0.00045
     - 0
   * - mismatch_q_deg
     - 0.00045
     - 0.00018
     - 0.00063
     - 0.00045
     - 0.00018
   * - gap_i_ps
     - 56.97
     - 63.22
     - 99.52
     - 95.53
     - 40.99
   * - gap_q_ps
     - 57.69
     - 63.47
     - 99.64
     - 95.64
     - 41.79
   * - gate_high_min_i
     - 1.146
     - 0.9236
     - 0.984
     - 0.955
     - 1.126
   * - gate_high_min_q
     - 1.143
     - 0.9236
     - 0.9771
     - 0.9482
     - 1.127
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
     - 0.274
     - 0.2146
     - 0.1423
     - 0.1631
     - 0.3158
   * - tail63_min
     - 0.2763
     - 0.2161
     - 0.1434
     - 0.1639
     - 0.319
   * - tail_vdsat
     - 0.1492
     - 0.2137
     - 0.1443
     - 0.21
     - 0.1523
   * - source_a_min
     - 0.2913
     - 0.2359
     - 0.1597
     - 0.1828
     - 0.3343
   * - source_b_min
     - 0.2889
     - 0.2343
     - 0.1586
     - 0.182
     - 0.331
   * - driver_vds_min
     - 0.2983
     - 0.2409
     - 0.1607
     - 0.1809
     - 0.3419
   * - driver_vdsat
     - 0.1348
     - 0.1949
     - 0.1317
     - 0.1921
     - 0.1374
   * - driver_tail_ua
     - 700.5
     - 725.1
     - 592.1
     - 627.4
     - 801.7
   * - gate_high
     - 1.199
     - 0.9207
     - 0.9656
     - 0.9168
     - 1.19
   * - unit tails at or above vdsat over the period
     - pass
     - pass
     - FAIL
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
     - 3.628
     - 3.579
     - 3.669
     - 3.648
     - 3.566
   * - error_at_target_lsb
     - -0.0352
     - -0.0032
     - 0.0112
     - 0.024
     - -0.0288
   * - settle_1lsb_ns
     - 2.422
     - 1.464
     - 2.472
     - 1.49
     - 2.359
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
     - 37.6
     - 44
     - 44
   * - line_ns
     - 46.4
     - 49.2
     - 40.8
     - 47.2
     - 46.4
   * - line_fine_ns
     - 54
     - 56
     - 50
     - 55.2
     - 54
   * - divide_ns
     - 13.2
     - 20.8
     - 24
     - 32
     - 11.2
   * - carrier_ns
     - 14
     - 20.8
     - 25.2
     - 32.8
     - 13.2
   * - phase_ns
     - 45.6
     - 43.6
     - 39.2
     - 33.6
     - 46
   * - unit-tail line within 2 mV 40 ns after vdd passes 90 %
     - pass
     - FAIL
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

Codes 0, 16 and 32 of the dnl bench's circuit are each held for 3.5 ns from their own operating point, and read in the last two carrier periods as the dnl bench reads them. The output's steps are those of its fundamental, and its duty is read over the same periods. The steps of the output and of the summing node are 16 LSB each when ideal.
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
     - 16.9
     - 16.99
     - 16.99
     - 17.85
     - 17.1
   * - out_step_16_32_lsb
     - 15.19
     - 15.09
     - 15.08
     - 14.23
     - 15.01
   * - sum_step_0_16_lsb
     - 15.99
     - 16.52
     - 16.36
     - 16.33
     - 15.82
   * - sum_step_16_32_lsb
     - 16.18
     - 15.59
     - 15.76
     - 15.77
     - 16.38
   * - swing_min_pct
     - 107.5
     - 105.6
     - 109.3
     - 101.9
     - 105.8
   * - duty_min_pct
     - 45.65
     - 48.78
     - 55.03
     - 56.74
     - 46.82
   * - duty_max_pct
     - 46.48
     - 49.06
     - 55.74
     - 62.45
     - 47.32
   * - latch_swing_v
     - 0.3625
     - 0.2458
     - 0.2331
     - 0.195
     - 0.4092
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
   * - duty cycle within 50 +- 5 % in the last two periods
     - pass
     - pass
     - FAIL
     - FAIL
     - pass

4. Misses
=========

The runs below missed a target or gave no figures.

* Divider at ss_hot_bcs: latch swing about 0.3 V (at least 0.3 V)
* Interpolator at ss_cold_bcs: unit tails at or above vdsat over the period
* Interpolator at ss_hot_bcs: unit tails at or above vdsat over the period
* Interpolator at ss_hot_bcs: driver tails at or above vdsat over the period
* Bias at ff_hot_1v08: unit-tail line within 2 mV 40 ns after vdd passes 90 %
* Held codes at ff_hot_1v08: I latch swing in company about 0.3 V (at least 0.3 V)
* Held codes at ss_cold_bcs: I latch swing in company about 0.3 V (at least 0.3 V)
* Held codes at ss_cold_bcs: duty cycle within 50 +- 5 % in the last two periods
* Held codes at ss_hot_bcs: I latch swing in company about 0.3 V (at least 0.3 V)
* Held codes at ss_hot_bcs: duty cycle within 50 +- 5 % in the last two periods
