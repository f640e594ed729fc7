=========================================
Pair-driver tails run short at ss corners
=========================================

Symptom
-------

With tail fingers of 2u/0.5u and 740 ohm loads, each pair driver drew
0.55 mA instead of 0.69 mA at ss_cold and ss_hot, so the pair gates swung
only 0.33 V and 0.29 V (whole IP at code 16,
``build/blocks/interp_ip_sweep-ss_cold_t1_16`` and
``build/blocks/interp_ip_sweep-ss_hot_t1_16``).

Cause
-----

The selector passes the latch levels, so the driver inputs sit at 0.89 V
at ss_cold, and the input pair needs 0.75 V of gate-source voltage there.
That leaves 0.146 V across the tail against a Vdsat of 0.166 V. A 0.5 um tail
at that voltage also carries about 20% less than its diode-connected
reference.

Fix
---

The tail fingers are now 8u/1u (a Vdsat of 0.132 V and less loss against the
reference) and the loads are 1 kohm. The drivers draw 0.56 mA at ss_cold and
0.60 mA at ss_hot, and the gates swing at least 0.405 V and 0.360 V over
counts 0 to 64 (``build/blocks/interp_chk_sweep-<corner>_c2_<count>``). The
tail is still at the edge of saturation at ss_cold (0.136 V minimum against
0.132 V, ``build/blocks/interp_tb-ss_cold_count32``), which wider input pairs
would relieve at the cost of more load on the divider.
