=================
ingrot datasheet
=================

1. Description
==============

ingrot is a phase modulator for the phase path of a polar transmitter on IHP
SG13G2. It takes a 5 GHz differential clock and a 7-bit phase code, and
delivers a constant-envelope 2.5 GHz CMOS carrier whose phase is the code
times 2.8125 degrees (one LSB). The two upper code bits select the quadrant
and the five lower bits the phase within it.

A CML divide-by-2 makes the quadrature phases I and Q, with a 3-bit skew trim.
Two crossing switches pick the sign of each phase, and one CML driver per path
restores the edges at the interpolator's pair gates. The interpolator has 64
unit tails shared between its I pair (A) and its Q pair (B), each tail
steered to one pair by a thermometer line. The decoder maps the fine code to a
count of units on pair B through an arctangent-corrected table, and the
retiming register applies signs and lines together on the rising edge of the
250 MHz update clock. A limiting buffer turns the filtered sum into a
rail-to-rail edge. Every analog block is sg13_lv MOS, and the decoder and
register are SystemVerilog.

The block diagram is given below::

    clk_p/n ─► DIV2 ──I──► SEL_I ──±I──► DRV_A ─► pair A ┐                                 ┌─► limiting ─► out
    5 GHz    (trim[2:0])                                  ├─ loads ─ sum ─► linear stages ─┘   stages    (50 fF)
              └──Q──► SEL_Q ──±Q──► DRV_B ─► pair B ┘        (three poles before the first limiting stage)
                        ▲                    ▲ 64 unit tails, each steered to A or B
    code[6:0] ─► decoder ─► retiming register (upd_clk 250 MHz) ─► sign_i, sign_q, therm[63:0], therm_n[63:0]
    ibias ─► BIAS ─► divider, driver, unit and buffer tails

The quadrant mapping is given in the table below, where T[k] is the decoder's
table entry for fine code k (T[0] = 0, T[16] = 32, T[31] = 61).

.. list-table::
   :header-rows: 1

   * - Quadrant
     - Codes
     - Phase (deg)
     - sign_i
     - sign_q
     - Units on pair B
   * - 0
     - 0 to 31
     - 0 to 87.2
     - 0
     - 0
     - T[k]
   * - 1
     - 32 to 63
     - 90 to 177.2
     - 1
     - 0
     - 64 - T[k]
   * - 2
     - 64 to 95
     - 180 to 267.2
     - 1
     - 1
     - T[k]
   * - 3
     - 96 to 127
     - 270 to 357.2
     - 0
     - 1
     - 64 - T[k]

2. Pins
=======

2.1 Analog top level
--------------------

The analog top level is the subcircuit ``ingrot_top``. Its pins are listed
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 10 34 40

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd
     - supply
     - 1.08 to 1.32 V
     - Supply of every analog block
   * - vss
     - supply
     - 0 V
     - Ground
   * - clk_p, clk_n
     - input
     - 5 GHz sine, 0.25 V amplitude per pin, common mode vdd - 0.25 V, 100 ohm source per side
     - Differential clock, AC-coupled inside the divider
   * - trim0, trim1, trim2
     - input
     - CMOS, static
     - Quadrature-skew trim code, trim0 the least significant bit
   * - ibias
     - input
     - 20 uA into the pin from vdd
     - Reference of every tail current
   * - sign_i, sign_q
     - input
     - CMOS, from the register
     - High inverts the I (sign_i) or Q (sign_q) phase at the selector
   * - t0 to t63
     - input
     - CMOS, from the register
     - Pin tk high steers unit k to pair B (Q path)
   * - tb0 to tb63
     - input
     - CMOS, from the register
     - Complement of t0 to t63, pin tbk high steers unit k to pair A (I path)
   * - out
     - output
     - CMOS, 0 to vdd, into 50 fF
     - 2.5 GHz carrier

2.2 Logic
---------

The decoder and retiming register are the module ``ingrot_ctrl``. Its ports
are listed in the table below, with the pins of ``ingrot_top`` that each
output drives.

.. list-table::
   :header-rows: 1
   :widths: 16 10 24 50

   * - Port
     - Direction
     - Level
     - Function
   * - upd_clk
     - input
     - CMOS, 250 MHz
     - Update clock, code sampled on its rising edge
   * - rst_n
     - input
     - CMOS, active low
     - Asserts at once, releases two upd_clk rising edges later through a synchronizer
   * - code[6:0]
     - input
     - CMOS
     - Phase code, quadrant in code[6:5], fine code in code[4:0]
   * - sign_i, sign_q
     - output
     - CMOS
     - Drive sign_i and sign_q
   * - therm[63:0]
     - output
     - CMOS
     - Drive t0 to t63, bit k high when unit k is on pair B
   * - therm_n[63:0]
     - output
     - CMOS
     - Drive tb0 to tb63, the complement of therm

In reset the register holds both signs low and every unit on pair A, which
are the lines of code 0. Signs and thermometer lines leave one register, so a
step across a quadrant boundary moves units and flips a sign on the same edge.

3. Operating conditions
=======================

The figures of section 4 hold under the conditions in the table below, which
are those of the testbenches.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 10 26

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Note
   * - Supply vdd
     - 1.08
     - 1.2
     - 1.32
     - V
     -
   * - Temperature
     - -40
     - 27
     - 85
     - C
     -
   * - Clock frequency
     -
     - 5
     -
     - GHz
     - sine on clk_p and clk_n
   * - Clock amplitude, each pin
     -
     - 0.25
     -
     - V
     - trim step scales inversely with it
   * - Clock common mode
     -
     - vdd - 0.25
     -
     - V
     -
   * - Clock source resistance, each side
     -
     - 100
     -
     - ohm
     -
   * - Bias current into ibias
     -
     - 20
     -
     - uA
     - from vdd
   * - Update clock upd_clk
     -
     - 250
     -
     - MHz
     -
   * - Output load on out
     -
     - 50
     -
     - fF
     -
   * - Logic clock-to-output tco
     -
     -
     - 0.9
     - ns
     - clock tree included

The benches change the code 1 ns after a rising edge of upd_clk, and the
register samples it on the next rising edge. The settling figures count from
that sampling edge and include the logic's clock-to-output of 0.9 ns, which
the routed logic meets with 0.047 ns to spare at its slow corner. A register
with a longer clock-to-output adds its excess to the settling times. The
start-up figures count from the start of a 10 ns supply ramp, with rst_n
released at 90 % of vdd.

The figures hold at the four corners in the table below. The specification's
ranges also allow crossed corners (slow MOS with fast resistors, fast MOS at
low supply, and others). These were run with each block's shortest testbench
and with held codes of the whole IP, as reported in "ingrot crossed corners".
The whole chain was not run at the crossed corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - vdd (V)
     - Temperature (C)
     - Resistors, capacitors
   * - tt
     - tt
     - 1.2
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.08
     - -40
     - wcs
   * - ss_hot
     - ss
     - 1.08
     - 85
     - wcs
   * - ff_cold
     - ff
     - 1.32
     - -40
     - bcs

4. Electrical characteristics
=============================

The table below gives every row of the specification with the figure that
the sign-off run of ``.ci/run`` on a clean clone of commit 923c396 measured
(2026-12-22, started at 05:58). In that run the interpolator core ran as the
extraction of its drawn layout, and the divider, selector, buffer and bias ran
as schematics with estimated wire loads. In the Source column, "extracted
core" names that mix, "extracted layout" the drawn core alone and "model" the
phase model. "RTL" is the logic in Icarus and "routed logic" the logic after
the kit's stock OpenROAD flow. A figure without its corners is the worst over
the four corners.
The rows trim_step and trim_monotonic are the project's own, and core_dnl
belongs to the drawn core's own sign-off configuration, whose verdict in that
run was SIGNOFF PASS. The whole IP's verdict was SIGNOFF OPEN.

.. list-table::
   :header-rows: 1
   :widths: 14 24 10 28 12 12

   * - Row
     - Parameter
     - Limit
     - Figure
     - Source
     - Status
   * - function_tt
     - Phase error over all 128 codes at the 250 MHz update rate, tt, logic in the loop
     - at most 1.5 LSB
     - 0.803, 0.721, 0.809 and 0.753 LSB in segments 0 to 3
     - extracted core
     - met
   * - function
     - Phase error over all 128 codes at the 250 MHz update rate, logic in the loop
     - at most 1.5 LSB
     - worst segment 0.809 LSB (tt), 0.776 (ss_cold), 1.038 (ss_hot), 0.800 (ff_cold)
     - extracted core
     - met
   * - swing
     - Output swing at every code into 50 fF, share of vdd
     - at least 80 %
     - 105.6 to 110.1 %
     - extracted core
     - met
   * - dnl
     - Phase DNL over one quadrant, 33 held codes
     - at most 0.8 LSB
     - 0.514 (tt), 0.519 (ss_cold), 0.582 (ss_hot), 0.522 LSB (ff_cold)
     - extracted core
     - met
   * - dnl_stretch
     - Phase DNL over one quadrant, stretch row
     - at most 0.5 LSB
     - the figures of the dnl row
     - extracted core
     - missed, gates nothing
   * - settling
     - Phase within 1 LSB after a full-quadrant code step, six steps, from the sampling edge
     - at most 3.3 ns
     - 2.653 (tt), 3.278 (ss_cold), 3.269 (ss_hot), 2.169 ns (ff_cold), with tco at 0.9 ns
     - extracted core
     - met
   * - startup
     - Supply ramp to a carrier at the commanded phase
     - at most 100 ns
     - 47.7 (tt), 46.8 (ss_cold), 49.8 (ss_hot), 43.0 ns (ff_cold)
     - extracted core
     - met
   * - quadrature
     - Quadrature error at the chosen trim code, 16 mismatch samples at tt
     - at most 1 degree
     - 9.0 to 87.9 degrees in 14 samples, 2 samples lose the carrier
     - extracted core
     - missed, open (section 8)
   * - power
     - Power at tt, code changing at every update
     - at most 8 mW
     - 7.21 mW
     - extracted core
     - met
   * - trim_step
     - Mean trim step of the carrier, codes 0 and 32 at trim codes 0 to 7
     - 0.4 to 0.6 degree
     - 0.502 (tt), 0.533 (ss_cold), 0.542 (ss_hot), 0.529 degree (ff_cold)
     - extracted core
     - met
   * - trim_monotonic
     - Trim steps that do not move the carrier forward
     - none
     - none at any corner
     - extracted core
     - met
   * - core_dnl
     - Phase DNL of the summing node over one quadrant, drawn core alone
     - at most 0.8 LSB
     - 0.507 (tt), 0.550 (ss_cold), 0.617 (ss_hot), 0.542 LSB (ff_cold)
     - extracted layout
     - met
   * - inl
     - Phase INL over all 128 codes after trim
     - at most 1.5 LSB
     - 0.610 (tt), 0.681 (ss_cold), 0.807 (ss_hot), 0.632 LSB (ff_cold)
     - model
     - met
   * - agreement
     - Model against transistor phase over one quadrant, codes 0 to 32 in steps of 4
     - at most 1 degree
     - 0.233 (tt), 0.445 (ss_cold), 0.444 (ss_hot), 0.248 degree (ff_cold)
     - model against extracted core
     - met
   * - jitter
     - Integrated additive jitter, 10 kHz to 40 MHz, stretch row
     - at most 150 fs
     - not known
     - estimate from .noise
     - not built
   * - logic_bench
     - Decoder and register outputs that differ from the model's table
     - none
     - 0
     - RTL in Icarus
     - met
   * - logic_reset
     - Outputs unknown after reset
     - none
     - 0
     - RTL in Icarus
     - met
   * - flow_violations
     - Routing, DRC and antenna violations of the logic's stock OpenROAD flow
     - none
     - 0
     - OpenROAD flow
     - met
   * - flow_slack
     - Worst setup or hold slack at the slow and fast corners with a 5 % derate
     - at least 0 ns
     - 0.047 ns
     - OpenROAD flow
     - met

The model is fitted at each corner to eleven held runs of the whole IP and
gives the phase of all 128 codes at the trim code that it chooses ("ingrot
phase model", section 4). It holds no mismatch. The jitter estimate is not
built. The quadrature row fails because the buffer amplifies a
code-dependent DC at the summing node (section 8).

The dnl and function rows read the phase of the output's fundamental at
2.5 GHz over whole carrier periods, against the 5 GHz source. At the slow
corners the output's duty moves with the code, over the dnl bench's quadrant
from 50.6 to 54.9 % at ss_cold and from 50.2 to 54.5 % at ss_hot (46.4 to
47.5 % at tt and ff_cold), and up to 55.3 % in the chain at ss_cold. This
moves the rising and falling edges apart and leaves the fundamental in place.
Read from the rising edges alone, the same run gives a DNL of 2.521 LSB at
ss_cold and 2.057 LSB at ss_hot and a phase error of up to 1.947 LSB, so a
circuit that uses only the rising edge of out must allow for this.

5. Typical performance curves
=============================

The curves of sections 5.1 and 5.2 were plotted by
``scripts/plot_datasheet.py`` (``make datasheet``) from bench runs at tt made
with ``signoff sim`` on 2026-12-22, on commit 339bbf4 with local changes to
documents only. Each plot's title names its run. The figures that these runs
printed equal those of the sign-off run of section 4.

5.1 Phase DNL
-------------

The DNL of each step over one quadrant at tt is shown below, with the output's
duty at each held code (``signoff sim signoff/ingrot.toml dnl --corner tt``).
The run printed a DNL of 0.5137 LSB, against 0.514 in section 4, at the step
from code 3 to code 4. The solid lines are the limit and the dotted lines the
stretch row.

.. image:: datasheet_dnl.png

5.2 Settling
------------

The phase of each rising edge of out after the six judged full-quadrant steps
at tt is shown below, against the final phase of its step, from the sampling
edge of upd_clk on (``signoff sim signoff/ingrot.toml settling --corner tt``).
The logic's clock-to-output of 0.9 ns is included. The lower plot shows the
1 LSB band and the 3.3 ns limit. The run printed a settling time of
2.6532 ns (the step from code 0 to code 32), as in section 4. The bench
counts rising and falling edges, so its times can lie up to half a carrier
period before those that the rising edges alone show. For the step from 0 to
32 both give 2.653 ns.

.. image:: datasheet_settling.png

5.3 Phase against code
----------------------

The phase of the whole chain at tt against code, and its error against code
x 2.8125 degrees, are shown below, as ``make demo`` plotted them on
2026-12-22 from its four chain segments (``signoff sim``, on the sources of
commit 0f2091e). The segments printed the same phase errors as the sign-off
run of section 4, 0.721 to 0.809 LSB. Each quadrant carries the same
bow of about 0.6 LSB, with the table's rounding on top of it.

.. image:: chain_phase.png

5.4 Layout
----------

The drawn interpolator core (129.7 x 160.1 um) is shown below. Its floorplan
is described in "Interpolator core layout", section 1.

.. image:: interp_layout.png

6. Power
========

The power bench gave 7.21 mW at tt in the sign-off run of section 4, under the
8 mW limit and about 3.3 mW (85 %) above the specification's budget of about
3.9 mW at 1.2 V. The bench measures the supply current alone, with the
20 uA of ibias included.

The split by block in the table below comes from a separate ngspice run made
for this datasheet on 2026-12-22 at tt, on the work tree of commit 2fbb171,
whose circuits are those of section 4, and not from the power bench. Its deck is the dnl bench's deck of
section 5.1 with a 0 V source in each block's supply, and it is not kept in
the repository. It holds code 0 and code 16 with static register lines and
averages each current over the last two carrier periods of a 3.5 ns run. The
two codes agree within 7 uA in every block, and code 0 is given.

.. list-table::
   :header-rows: 1

   * - Block
     - Budget (mA)
     - Measured (mA)
     - Deviation (mA)
   * - Divider
     - 1.2
     - 1.242
     - +0.042
   * - Interpolator with pair drivers
     - 1.0
     - 2.817
     - +1.817
   * - Buffer
     - 0.8
     - 1.674
     - +0.874
   * - Bias
     - 0.2
     - 0.272
     - +0.072
   * - Selector
     - none
     - below 0.001
     -
   * - ibias input, from the bench's source
     - none
     - 0.021
     -
   * - Total
     - 3.2
     - 6.025
     - +2.825

The total is 7.23 mW at 1.2 V, against the power bench's 7.21 mW with the
code changing at every update. The interpolator's excess is its two pair
drivers (1.40 mA) and the fed unit-tail line (about 0.44 mA), because the
divider's latches cannot switch the pairs fully on their own and the tails'
shared line needed its own feed after a kick at the carrier's start ("ingrot
block checks", section 3). The buffer's excess is its four limiting stages
and the 200 uA CMOS stage, which a full carrier at ss_cold needs ("ingrot
block checks", section 4).

7. Quadrature trim
==================

The divider's skew of Q behind I is trimmed by a 3-bit code on trim0 to
trim2, with a nominal step of 0.5 degree and a range of +-1.75 degrees. Each
trim code step adds to the lag of Q. The step read in the carrier's
fundamental is given in the table below, from the sign-off run of section 4.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean step (deg)
   * - tt
     - 0.502
   * - ss_cold
     - 0.533
   * - ss_hot
     - 0.542
   * - ff_cold
     - 0.529

No trim step moves the carrier backwards at any corner, and the range in the
carrier is +-1.76 to +-1.90 degrees. The untrimmed skew is read as the mean
of trim codes 3 and 4.

The quadrature bench sets the trim code as follows:

1. Hold codes 0, 32, 64 and 96 at trim codes 3 and 4 and read the phase of
   each.
2. Take the four boundary steps, which alternate 90 degrees plus and minus the
   skew, and average the skew over trim codes 3 and 4.
3. Choose the trim code round(3.5 - skew / 0.5), limited to 0 to 7.
4. Run the four codes again at the chosen trim code.

The choice uses the nominal step of 0.5 degree and not the step measured at
the corner, because the quadrature bench does not yet take the phase model's
step. The model itself gives the step and picks the trim code at each corner
without mismatch, as the table below shows for the sign-off run of section 4.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model's trim step (deg)
     - Chosen trim code
     - Quadrature error at that code, model (deg)
   * - tt
     - 0.489
     - 4
     - 0.199
   * - ss_cold
     - 0.524
     - 4
     - 0.182
   * - ss_hot
     - 0.512
     - 4
     - 0.193
   * - ff_cold
     - 0.520
     - 4
     - 0.239 The trimmed error misses the 1 degree row by far (section 4), so the
trim alone cannot bring the quadrature error into its limit in the present
design.

8. Open items
=============

The table below lists the project's pending list as it stood at the sign-off
run of section 4. The item with a colon is a sign-off row, and the others
are parts not built or targets of the plan.

.. list-table::
   :header-rows: 1
   :widths: 20 35 45

   * - Item
     - Figure
     - Reason
   * - ingrot:spec:quadrature
     - 9.0 to 87.9 degrees at the chosen trim code on 14 of 16 samples, samples 10 and 13 lose the carrier (run of section 4)
     - The summing node's DC moves by 17 to 39 mV from code to code, and the DC-coupled stages of the buffer raise it to 140 to 350 mV at the last limiter. Three attempts are recorded in the failure notes. Linear stages without DC gain read 0.19 to 1.29 degrees but broke the held and settling rows at the slow corners, so the buffer stays DC-coupled.
   * - jitter
     - none
     - The estimate from .noise (stretch row) is not built.
   * - quadrature_trim
     - none
     - The quadrature bench picks the trim code from the nominal 0.5 degree step, not from the model's step at the corner (section 7).
   * - run_table
     - 164.6 core-minutes in the run of section 4, 337.3 in the run of 30dc36c
     - The aim of 200 core-minutes holds in this run but not in earlier runs of the same benches, because the count moves with the machine's state.
   * - driver_edges
     - 123 to 140 ps against 50 ps at every corner
     - The latch nodes arrive with about 130 ps ramps and one CML stage gains only 1.3 to 1.5.
   * - buffer_ampm
     - 1.4 to 2.4 ps against 0.9 ps over the 0.707 to 1 amplitude range
     - The buffer's delay moves with the amplitude (block testbench, four corners).
   * - buffer_step
     - 0.110 LSB against 0.1 LSB, 3.3 ns after the sampling edge, step from code 16 to 48 at ss_cold
     - Buffer block testbench with the earlier tco of 0.7 ns.
   * - divider_swing
     - 0.280 V at ss_cold and 0.261 V at ss_hot against about 0.3 V, and 0.246, 0.233 and 0.195 V at ff_hot_1v08, ss_cold_bcs and ss_hot_bcs
     - The tail current does not follow the rppd loads.
   * - interp_tail_headroom
     - unit tails 0.163 V against a Vdsat of 0.210 V and driver tails 0.181 V against 0.192 V at ss_hot_bcs, unit tails 0.142 V against 0.144 V at ss_cold_bcs
     - Crossed corners on the drawn core ("ingrot crossed corners", section 2).
   * - buffer_duty
     - up to 55.3 % at ss_cold and 55.2 % at ss_hot in the chain (run of section 4) against 50 +- 5 %
     - The duty rises after each quadrant boundary on the drawn core at the slow corners.
   * - buffer_duty_crossed
     - 55.0 to 55.7 % at ss_cold_bcs and 56.7 to 62.4 % at ss_hot_bcs, and a bow of about 1.5 LSB at mid-quadrant at ss_hot_bcs
     - Held codes at the crossed corners. The chain was not run there, so whether the function row holds at ss_hot_bcs is not known.
   * - bias_line_crossed
     - 40.2 ns against 40 ns at ff_hot_1v08
     - After a supply ramp the unit-tail line comes within 2 mV of its final value 40.2 ns after vdd passes 90 %. The carrier's phase holds from 43.6 ns.
