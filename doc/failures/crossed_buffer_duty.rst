=================================================
Buffer duty cycle leaves 50 +- 5 % at ss_cold_bcs
=================================================

Symptom
-------

In the crossed run of 08:30 on the netlists of commit e623a73, whose buffer
has DC-coupled linear stages, the held codes read 54.5 to 55.5 % at
ss_cold_bcs and 54.4 to 58.4 % at ss_hot_bcs in the last 0.8 ns of their
3.5 ns runs (``build/blocks/ip_held-<corner>_crossed``). The probes below
were made earlier, on a buffer whose linear stages passed no DC (note
"Quadrature error: the buffer amplified the summing node's DC"), which was
not kept, so the figures that follow belong to that buffer.

With the buffer netlist written at 06:52 on 2026-12-21, the output's duty
cycle at codes 0, 16 and 32 is 55.4, 55.7 and 55.4 % at ss_cold_bcs over the
last 2.4 ns of 10 ns runs (``build/blocks/buf_code-ss_cold_bcs_s3duty``),
against 50 +- 5 %. The held codes of the crossed run read 55.2 to 55.7 % at
ss_cold_bcs and 53.6 to 55.6 % at ss_hot_bcs in their last 0.8 ns. The same
buffer gives 54.8 % at the locked ss_cold and 52.6 to 52.8 % at ss_hot
(``buf_code-ss_cold_s3duty``, ``buf_code-ss_hot_s3duty``), where the block
checks had recorded 52.2 to 52.4 % at ss_cold for an earlier buffer.

On the drawn core's extraction (the crossed run of 2026-12-22 on commit d6f22c0, drawn core), the
held codes read 55.0 to 55.7 % at ss_cold_bcs and 56.7 to 62.4 % at
ss_hot_bcs over their last two carrier periods, 62.4 % at code 16. At
ss_hot_bcs the output's fundamental then steps 17.85 and 14.23 LSB over codes
0, 16 and 32 while the summing node steps 16.33 and 15.77 LSB, so the buffer
adds a bow of about 1.5 LSB at the middle of the quadrant, where the summing
node's amplitude is lowest. The output's low level reaches only about 0.15 V
there.

Cause
-----

The error is made after the self-biased inverter. At code 16
(``build/blocks/buf_probe-<corner>_s3``, a development copy of the held-code
deck that saves the buffer's inner nodes) the last limiter is high for
50.8 % of the period, the converter output ya crosses its own mean at
51.6 % and z1 at 51.0 %, but the output is high for 54.8 % at ss_cold. z1
swings only 0.08 to 0.99 V with 65 ps rising and 52 ps falling edges, so the
threshold of the next inverter, which at slow MOS sits away from z1's mean,
turns into duty error. The low resistors of ss_cold_bcs cut the limiter
swing from 0.96 V to 0.82 V, z1 then swings 0.10 to 0.96 V, and the duty
rises by another 0.9 %.

Fix
---

Open, for the buffer. A full-swing, symmetric z1 (a stronger self-biased
inverter, or its feedback taken after the second inverter so that the
chain's own threshold is corrected) should remove most of the error at both
ss corners. The locked ss_cold has only 0.2 % of margin left.
