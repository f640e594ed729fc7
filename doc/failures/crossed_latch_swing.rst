=====================================================
Divider swing falls further at low-resistance corners
=====================================================

Symptom
-------

At the crossed corners with the resistors at their low end, the I latch of
the divider swings 0.201 V at ss_hot_bcs and 0.237 V at ss_cold_bcs in the
whole IP, and 0.250 V at ff_hot_1v08, against about 0.3 V
(``build/blocks/ip_held-<corner>_crossed``, held codes 0, 16 and 32, peak to
peak over the last 0.8 ns of each run). At the locked ss_hot the same run
gives 0.264 V (``build/blocks/ip_held-ss_hot_check``). The divider still
divides, its state holds and the carrier keeps full swing at every crossing.

On the drawn core's extraction (the crossed run of 2026-12-22 on commit d6f22c0, drawn core), the same
held codes give 0.195 V at ss_hot_bcs, 0.233 V at ss_cold_bcs and 0.246 V at
ff_hot_1v08, and the divider alone 0.288 V at ss_hot_bcs.

Cause
-----

The swing is the tail current times the rppd load, and the tail current is
a MOS mirror of ibias that does not follow the resistor. The kit's rppd
sheet resistance is 234 ohm/sq in the bcs section against 286 ohm/sq in wcs,
18 % lower. The divider alone with 25 fF loads (``div2_tb.sp``) swings
0.352 V at ss_hot and 0.289 V at ss_hot_bcs, which is the same 18 %.
Together with the shortfall of the tails at ss corners (see "Divider swing
falls short at slow corners"), the swing at ss_hot_bcs is a third below the
plan's figure.

Fix
---

Open, for the divider. A tail current that follows the load resistor holds
the swing at every resistor corner. ib_div can be set by a voltage across an
rppd replica of the latch load, so that it scales as one over the sheet
resistance, and mirrored into the tails. The drivers behind the
selector restore the pair-gate swing, so the present margin at the pairs
(gate swing and DNL) should be checked at ss_hot_bcs before the divider is
reworked.
