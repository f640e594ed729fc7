==============================================
Unit-tail line settles late at ff_hot_1v08
==============================================

Symptom
-------

After a 10 ns supply ramp (``benches/blocks/interp_ramp.sp``, code 21), the
unit-tail line holds within 2 mV of its final value from 49.2 ns at
ff_hot_1v08, 40.2 ns after vdd passes 90 %, against 40 ns
(``build/blocks/interp_ramp-ff_hot_1v08_crossed``, crossed run of 2026-12-22
on commit d6f22c0, drawn core). The carrier holds within 1 LSB of its final
phase from 43.6 ns, so the start-up row keeps its margin.

Cause
-----

The line follows the bias block's input, which itself settles only at
46.0 ns. The drawn core's extraction adds wire capacitance to the line, and
the line settles 0.4 ns later than on the schematic core (48.8 ns), which met
the target by 0.2 ns.

Fix
---

Open, for the bias block. A bias input that settles sooner at fast, hot and
low supply, or a line that follows it faster, would restore the margin.
