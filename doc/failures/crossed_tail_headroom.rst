=================================================
Interpolator tails drop below their knee when hot
=================================================

Symptom
-------

With 32 units on each pair, the lowest drain voltage of the unit tails over
a carrier period is 0.165 V against a Vdsat of 0.210 V at ss_hot_bcs, and
the driver tails reach 0.181 V against 0.192 V
(``build/blocks/interp_tb-ss_hot_bcs_crossed``, crossed run of 08:30 on the
netlists of commit e623a73; an earlier run at 07:10 read 0.168 and 0.183 V). The locked ss_hot corner is
worse: 0.147 V against 0.210 V for the unit tails and 0.160 V against
0.191 V for the driver tails (``build/blocks/interp_tb-ss_hot_check``). The
block checks recorded only ss_cold, where the unit tails reach 0.124 V
against 0.145 V.

On the drawn core's extraction (the crossed run of 2026-12-22 on commit d6f22c0, drawn core), the unit tails
reach 0.163 V against 0.210 V and the driver tails 0.181 V against 0.192 V at
ss_hot_bcs. At ss_cold_bcs the unit tails now reach 0.142 V against 0.144 V,
a miss of 2 mV that the schematic core did not show.

Cause
-----

The lowest point falls at the pair-gate crossing, where the common source of
each pair dips. At 85 C the slow MOS need more overdrive for the same
current, so the tails' Vdsat rises from 0.145 V at ss_cold to 0.210 V, while
the pair sources sit no higher at 1.08 V. The low resistors of ss_hot_bcs
raise the driver outputs a little and recover about 20 mV of it. The tails
leave saturation only near each crossing, the carrier and the held-code
steps stay normal, and the core's DNL at ss_hot is 0.522 LSB against 0.487
to 0.494 LSB at the other locked corners. Whether the dip causes that
difference was not isolated.

Fix
---

Open, for the interpolator. Either a lower tail overdrive (a wider tail at
the same gate area, which keeps the 2 % matching) or a higher pair-source
level (wider pairs, or a higher common mode of the pair gates) gives the
60 mV that ss_hot needs. Each must be checked against the driver's load on
the selector and the law error at the summing node.
