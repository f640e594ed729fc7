===================================================
Ladder trim still holds the clock bias after a ramp
===================================================

Symptom
-------

With the transmission-gate select trees and the PMOS ladder, the whole IP
ramped from 0 V in 10 ns at ss_cold (code 21, trim code 4, no divider state)
still had the clock gates at 0.13 V at 10 ns, 0.41 V at 20 ns and 0.60 V at
60 ns, against 0.77 V in the operating point. The latches divided only from
52.0 ns and the carrier started at 52.8 ns
(``build/blocks/div2_ramp-ss_cold_before``).

Cause
-----

The clock bias still came through the PMOS ladder steps and the select
switches, whose channels are near threshold while the taps are low, so CK1
and CK2 charged with a time constant of tens of nanoseconds once ib_div was
up.

Fix
---

The ladder and the select trees are gone. The clock bias comes from vdd
through RS, one trim resistor per side and RK, and the trim steers
binary-weighted sinks at the far end of RK. In the same ramp the clock gates
reach 95% of their final bias 3 to 4 ns after the supply at tt, ss_cold and
ss_hot, and the latches divide from 15.2, 18.4 and 22.0 ns
(``build/blocks/div2_ramp-*_sink``). The bias then follows ib_div, which
overshoots and settles over about 40 ns.
