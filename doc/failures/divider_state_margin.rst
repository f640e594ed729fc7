=====================================
Divider state sampled on a slow edge
=====================================

Symptom
-------

With 16 um hold pairs Q crossed zero 176 ps after the clock source's rising
crossing at tt and 180 ps at ss_hot, so the state sample at the next crossing
(200 ps) read only 0.106 V and 0.074 V of qp - qn in steady state, and 0.066 V
at tt during the sign flips (``build/blocks/div2_quick-*_M1``,
``build/blocks/div2_load_tmp-tt``). The state check needs 50 mV.

Cause
-----

The latch nodes settle with about 70 ps of time constant (800 ohm and the
data, hold and selector loads), and the clock reaches the clock pairs late
through the 100 ohm source and the coupling capacitors, so Q is still moving
at the sample.

Fix
---

The hold pairs were cut to 12 um. Q now crosses at 168 ps at tt and 170 ps at
ss_hot, the steady samples read 0.148 V and 0.118 V, and the swing fell by
only 6 mV (``build/blocks/quick_hold-*_H12``). Through the 32 sign flips of
``benches/blocks/div2_load.sp`` the weakest sample is now 119 mV at tt, 71 mV
at ss_cold and 73 mV at ss_hot (``build/blocks/div2_load-*``), so the slow
corners keep only about 20 mV of margin.
