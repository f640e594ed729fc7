==============================================================
Buffer: the tail bias line drifts after a held-code start
==============================================================

Symptom
-------

A held-code run at code 16 read -0.26 LSB at tt and +0.22 LSB at ss_cold
after 3 ns against the same run at 8 ns (``buf_hold-tt_r3``,
``buf_hold-ss_cold_r3``). At tt the output edges drifted by about 1 ps with
a time constant near 1 ns, while the limiter output was settled from 2.3 ns
on. Rising and falling edges drifted together, so the duty cycle did not
move.

Cause
-----

The drift was not in the centring loop of the CMOS stage (``Rc`` from
``z1`` to ``ya``), whose node means were settled by 2 ns. At code 16 the
operating point leaves every stage of the buffer balanced, and when the
carrier starts the mean voltage of the tail drains of the limiting stages
and of the converter rises by 30 to 60 mV. Their gate-drain capacitance
kicked the tail line ``ib`` up by about 2 mV, and the 40 uA diode on that
line brought it back with a time constant near 1 ns. The converter's delay
follows its tail current, so the output moved with the line. With 100 pF
added on ``ib`` in a development copy of the deck, the buffer's own share
of the drift was gone by 2.7 ns.

Fix
---

The tails sit on a line of their own, ``nb``, held by a 120 uA diode that
is fed from ``ib`` through an NMOS copy and a PMOS mirror. The line now
recovers with a time constant near 0.4 ns, and the error after 3 ns at tt
is 0.03 LSB (``buf_hold_final-tt``, on the divider netlist of the runs
above). With copies of 0.3 um length the tail currents moved by +10 % at
ff_cold and -11 % at ss_cold against the earlier design, because each
copy's drain sits up to 0.2 V away from its diode's. The copies are
therefore 2 um (NMOS) and 1 um (PMOS) long, which holds the tail currents
within -4 % to +5 % of the earlier design.

Two effects outside the line remain. The interpolator's unit-tail line
recovers over several nanoseconds, so the summing amplitude still rises by
1.3 % between 3 ns and 8 ns, and this moves the output by about 0.2 ps
through the summing phase and the buffer's AM-PM. At ss_cold the first lobe
of the summing waveform holds the limiting stages at one side until about
1.2 ns, the output starts toggling near 1.8 ns, and the rising edge at
2.4 ns is still 3.3 ps late. The old line drift had cancelled part of that
error, so the 3 ns figure at ss_cold rose from 0.22 to 0.55 LSB
(``buf_hold_final-ss_cold``), while the 3.5 ns figure fell from -0.17 to
0.02 LSB. A 12 kohm or 30 kohm ``Rc`` did not shorten this start. A quiet
line for the linear stages did, at the cost of the duty cycle (see "Buffer:
a quiet line for the linear stages moves the duty cycle").
