====================
ingrot block checks
====================

1. Runs
=======

Every block is checked inside the whole IP, with the code lines held by
static sources: the block before it drives it and the block after it loads
it. ``make blocks`` runs the block testbenches at the four locked corners on
the present netlists, with the drawn interpolator core as its reduced
extraction, and writes their figures into the sections 1.1 to 1.7 below.
Their runs were made on 2026-12-21 between 19:55 and 20:11 on the sources
that were then committed as 4027106. The third harmonic at the first limiting
stage's input stays at or below 0.6 % at every corner and count, against the
plan's 3 %, and the quadrature trim moves the carrier by 0.502 to 0.542
degree a code, monotonic at every corner. The sections after it keep the runs that
shaped each block while it was reworked, each with its own date, commit and
run folder (``build/blocks/DECK-CORNER`` with the tag given). CI does not
repeat these runs.

.. include:: block_figures.rst

2. Divider and selector
=======================

The divider has two 0.6 mA CML latches with 800 ohm loads, AC-coupled clock
pairs and a trim that offsets the two clock gates' bias by a ladder. The
selector's PMOS crossing switches sit on the latch nodes and break before they
make. The table below gives the divider in the whole IP
(``benches/blocks/div2_load.sp``): the single-ended latch swing, the skew of Q
behind I less 90 degrees at trim codes 3 and 4 from the latch zero crossings,
and the divider state through 32 sign flips at a 3.9875 ns update period.

.. list-table::
   :header-rows: 1

   * - Corner
     - Latch swing (V)
     - Skew, trim 3 / 4 (deg)
     - State, 653 samples
     - Weakest sample (mV)
   * - tt
     - 0.311
     - -0.280 / +0.203
     - held
     - 119
   * - ss_cold
     - 0.280
     - -0.214 / +0.201
     - held
     - 71
   * - ss_hot
     - 0.261
     - -0.296 / +0.276
     - held
     - 73
   * - ff_cold
     - 0.360
     - -0.312 / +0.179
     - held
     - 158

The divider's clock bias was changed after these runs, so that the divider
starts after a supply ramp (transmission-gate tap selects, 2.5 kohm RK and
2.75 kohm RS, note "divider_bias_startup").

The swing misses the planned 0.3 V at ss_cold and ss_hot, because the clock
pairs reach triode at the clock crossing there and the tails give 0.44 and
0.48 mA (note "divider_slow_swing"). The state samples of this bench were
taken at the source's rising crossings, where Q is still on its edge; the
benches now sample 60 ps later. The selector's straight and crossed paths
differ by at most 0.0014 degree and its break-before-make gap is 41 to 99 ps
(``benches/blocks/sel_tb.sp``, four corners).

The ladder was then replaced by a current-steering trim, because it held the
clock bias low for tens of nanoseconds after a supply ramp and took 75 of the
divider's 92 MOS devices (note "Ladder trim still holds the clock bias after
a ramp"). Each trim bit steers a binary-weighted sink of 5 uA per step to the
far end of RK on the ckp or the ckn side, and the divider now has 33 MOS
devices. The sink current drops across a trim resistor of PMOS in triode and
rppd in series on each side. The trim is read in the output's fundamental at
codes 0 and 32 for all eight trim codes (section 1.1, the sign-off rows
``trim_step`` and ``trim_monotonic``), because the latch zero crossings move
only about 0.7 times as far as the carrier (note "Trim step read on the latch
crossings instead of the carrier"). Mismatch of the sinks and trim resistors
was not simulated. At tt
``benches/blocks/div2_load.sp`` (tag ``_sink``) gives a latch swing of
0.317 V, and the divider state held at all 653 samples through 32 sign flips,
the weakest 123 mV. The other corners of that bench were not rerun.

After a supply ramp from 0 V in 10 ns (``benches/blocks/div2_ramp.sp``, code
21, trim 4, no divider state), the latches divide from 15.2, 18.4 and
22.0 ns at tt, ss_cold and ss_hot, against 52.0 ns at ss_cold with the
ladder. The output phase holds within 1 LSB of its final value from 43.6,
41.6 and 43.2 ns, limited by ib_div, which overshoots and settles over about
40 ns.

3. Pair drivers and pair law
============================

Each path has one CML driver (8 um input pair, about 1 kohm loads, 0.7 mA at
tt) inside the interpolator, and each group of eight units has its own A and B
pair, so that every conducting pair runs at one current density. The table
gives the pair-gate swing and 10-90 % edges and the law error of the summing
node against the arctangent law, about its mean
(``benches/blocks/interp_chk.sp``, counts 0 to 64 at tt and 11 counts at the
other corners, on the divider, selector and buffer netlists of 21:36).

.. list-table::
   :header-rows: 1

   * - Corner
     - Driver current (mA)
     - Gate swing (V)
     - Edges (ps)
     - Law error (LSB)
     - Third harmonic at the limiter input (%)
   * - tt
     - 0.70
     - 0.476 to 0.496
     - 126 to 135
     - -0.28 to +0.28
     - 0.07 to 0.23
   * - ss_cold
     - 0.56
     - 0.404 to 0.422
     - 127 to 140
     - -0.27 to +0.25
     - 0.12 to 0.32
   * - ss_hot
     - 0.60
     - 0.360 to 0.377
     - 129 to 132
     - -0.36 to +0.32
     - 0.15 to 0.38
   * - ff_cold
     - 0.80
     - 0.569 to 0.592
     - 123 to 135
     - -0.19 to +0.25
     - 0.47 to 0.65

The swing target (0.35 V) and the law target (0.8 LSB) are met at every
corner. The edge target of 50 ps is missed by a factor of about 2.6, because
the latch nodes arrive with ramps of about 130 ps and a single CML stage at
this current has a gain of only 1.3 to 1.5 (note "driver_edges"). From 8 to
56 units the per-unit fundamental falls 5 % on B and 6 % on A and the pair
phase moves 1.1 and 2.6 degrees at tt, against 15 to 20 % for one shared pair.
The summing-node pole is 78 ps at tt, 89 and 90 ps at ss_cold and ss_hot and
67 ps at ff_cold (``benches/blocks/interp_pole.sp``). The third harmonic at the
limiter input with the present buffer is at most 0.57 % (section 4).

The interpolator draws 2.34 mA at tt: 1.40 mA in the two drivers, 0.91 mA in
the 64 units and 27 uA in the driver reference. The 1.34 mA above the
specification's 1.0 mA budget is the drivers, which are needed because the
divider's 0.6 mA latches cannot switch the pairs fully on their own (the first
chain gave 0.15 V at the pair gates).

The 64 unit tails were then given a line of their own, held by a diode of 24
units at the tails' geometry and fed six times ib_unit through a cascoded copy
and a PMOS mirror, because the carrier's start kicked the shared gate line
and the four-unit diode took about 4.5 ns to restore it (note
"interp_tail_line"). The table below gives ``benches/blocks/interp_hold.sp``
(code 16, tags ``_before`` and ``_final``, 2026-12-21, trap, reltol 1e-3,
4 ps): the phase in the 0.8 ns window ending at 3, 3.5 and 4 ns less that of
the window ending at 8 ns, and the line's recovery time constant.

.. list-table::
   :header-rows: 1

   * - Corner, design
     - 3 / 3.5 / 4 ns (LSB)
     - Line time constant (ns)
   * - tt, four-unit diode
     - +0.042 / +0.055 / +0.052
     - 4.47
   * - tt, fed line
     - -0.015 / +0.012 / +0.016
     - 0.86
   * - ss_cold, four-unit diode
     - +0.576 / +0.036 / +0.005
     - 4.32
   * - ss_cold, fed line
     - +0.534 / -0.003 / -0.024
     - 0.84

The 3 ns figure at ss_cold is the buffer's slow start (section 4). The unit
current moved by +0.66, -0.90, -0.75 and +1.84 % at tt, ss_cold, ss_hot and
ff_cold (``benches/blocks/interp_line.sp``), and the line costs 443 uA more
at tt, so the interpolator now draws about 2.8 mA there. At tt the held
phases of codes 0, 8, 16, 24 and 32 at 8 ns moved by 0.07 to 0.16 ps, and the
steps from code 0 by at most 0.029 LSB. What remains of the drift at 3.5 ns
(up to +0.038 LSB at code 0) comes from the driver tail line ib_drv, which
recovers with a time constant of about 10 ns.

4. Buffer
=========

The buffer has two linear stages (the second and third poles, 88 and 86 ps at
tt), four limiting stages at 160 and 200 uA, a DC-coupled mirror-loaded stage
that turns the differential signal into a CMOS level at its own crossing, and
three inverters for 50 fF. The table gives its figures in the whole IP
(``benches/blocks/buf_code.sp`` and ``buf_step.sp``, tag ``_r3``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Duty, codes 0 / 16 / 32 (%)
     - Swing (% of vdd)
     - AM-PM (ps)
     - Step 16 to 48, error at 3.3 ns (LSB)
     - Every edge within 1 LSB after (ns)
   * - tt
     - 47.1 / 47.1 / 47.1
     - 106
     - 2.41
     - 0.078
     - 2.19
   * - ss_cold
     - 52.9 / 52.9 / 52.9
     - 110
     - 2.33
     - 0.257
     - 2.72
   * - ss_hot
     - 51.3 / 51.9 / 51.3
     - 107
     - 1.94
     - 0.070
     - 2.49
   * - ff_cold
     - 46.0 / 46.3 / 46.0
     - 106
     - 1.94
     - 0.062
     - 1.69

The duty cycle stays within 50 +- 5 % at every corner. AM-PM misses its 0.9 ps
target at every corner (note "buffer_limiter_ampm"), and the step misses 0.1 LSB
at 3.3 ns at ss_cold, where the rising edges lag the falling ones for a few
periods (note "buffer_step_duty"). The buffer draws 1.52 mA at tt
(``buf_supply.sp``), 0.72 mA above the 0.8 mA budget, because at ss_cold a
resistively loaded pair of this PDK gives at most 1.7 to 1.9 of gain at
2.5 GHz, so four limiting stages and a 200 uA CMOS stage are needed for a full
carrier there (note "buffer_slow_corner").

Every tail of the buffer was then moved to a line of its own, held by a
120 uA diode and fed from ib through a long NMOS copy and a PMOS mirror,
because a held code started from the operating point drifted for several
nanoseconds while the carrier's first periods kicked the old tail line (note
"buffer_tail_line"). The buffer now has 42 MOS devices and draws 1.67 mA at
tt. The table below gives the figures of that design in the whole IP
(``buf_code.sp`` and ``buf_step.sp``, tag ``_final``, and the new
``buf_hold.sp``, 2026-12-21, trap, reltol 1e-3, 4 ps). Held-code error is the
phase of code 16 in the 0.8 ns window ending 3 or 3.5 ns after the operating
point, against the window ending at 8 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Duty, codes 0 / 16 / 32 (%)
     - AM-PM (ps)
     - Step 16 to 48, error at 3.3 ns (LSB)
     - Held code at 3 / 3.5 ns (LSB)
   * - tt
     - 47.2 / 47.3 / 47.2
     - 2.39
     - 0.025
     - +0.042 / +0.055
   * - ss_cold
     - 52.2 / 52.4 / 52.2
     - 1.94
     - 0.110
     - +0.576 / +0.036
   * - ss_hot
     - 50.9 / 51.8 / 50.9
     - 1.38
     - not run
     - not run
   * - ff_cold
     - 46.7 / 46.9 / 46.7
     - 2.03
     - not run
     - not run

Before the change the held code read -0.259 / -0.105 LSB at tt and
+0.219 / -0.173 LSB at ss_cold (tag ``_r3``). At ss_cold the carrier's first
lobe holds the limiters on one side until about 1.2 ns, so a 3 ns run is too
short there, and the held-code benches run 3.5 ns. At tt the rest of the
error came from the unit-tail line of the interpolator (section 3). The step
still misses 0.1 LSB at ss_cold, by 0.01 LSB.

5. Bias and headroom
====================

After a supply ramp from 0 V in 10 ns, the unit-tail line was within 1 % of
its final voltage 25.8 ns after vdd passes 90 % at ss_cold and 33.2 ns at tt
(``benches/blocks/bias_tb.sp``, which loads ib_unit with four unit diodes and
3 pF, the interpolator of before its fed line). With the fed line the whole
IP holds its phase from 43.2, 41.6, 43.6 and 40.4 ns after the start of the
ramp at tt, ss_cold, ss_hot and ff_cold (``benches/blocks/div2_ramp.sp``, tag
``_unitline``), where the line follows the bias cell's settling. The operating points at ss_cold leave every
stack in saturation at rest except the following, each within 20 mV of its
knee or below it.

.. list-table::
   :header-rows: 1

   * - Device
     - Vds (V)
     - Vdsat (V)
     - Testbench
   * - divider tail
     - 0.139
     - 0.123
     - ``div2_load.sp``
   * - divider clock pair, at the clock crossing
     - 0.126
     - 0.138
     - ``div2_load.sp``
   * - unit tail, lowest over the period
     - 0.124
     - 0.145
     - ``interp_tb.sp``
   * - driver tail, lowest over the period
     - 0.136
     - 0.132
     - ``interp_tb.sp``
   * - buffer limiter tails 2 to 4 and CMOS-stage tail
     - 0.137 to 0.148
     - 0.131
     - ``buf_stack_op.sp``
