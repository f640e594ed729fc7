==================================================
Buffer: slow duty transient after a step at ss_cold
==================================================

Symptom
-------

After the 16 to 48 step in the whole IP at ss_cold (``buf_step-ss_cold_r3``),
the first rising edge after 3.3 ns (at 3.304 ns) is 0.80 ps (0.26 LSB) from
its final phase, and the next one 0.33 ps. The falling edges are within
0.16 ps from 3.1 ns on. At tt, ss_hot and ff_cold the rising edge after
3.3 ns is within 0.08 LSB.

Cause
-----

The rising and falling edges settle differently, so the residual is a
change of the duty cycle, not of the phase. It points to the DC loop that
centres the converter output, which is the 20 kohm resistor from the first
inverter's output back to ``ya``. The sign flip holds the carrier for an
extra half period, which moves the mean of that inverter's output, and at
ss_cold the inverter has little gain near its threshold, so the loop
recovers slowly. This has not been confirmed by a run with a different
resistor in company.

Fix
---

Open. A faster centring loop (a smaller resistor) moved the ss_cold duty to
67 % in the buffer alone (see "Buffer: the CMOS chain distorts the duty
cycle at ss_cold"), so the resistor was not changed.

After the buffer's tails moved to a line of their own (note
"buffer_tail_line"), the step at ss_cold reads 0.110 LSB at 3.3 ns
(``buf_step_final-ss_cold``), still 0.01 LSB above its 0.1 LSB target.
