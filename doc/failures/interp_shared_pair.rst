===============================================
Shared pairs bend the arctangent law in company
===============================================

Symptom
-------

With one A pair and one B pair shared by all 64 unit tails (20 um each), the
whole IP at tt with static codes put the summing node off the arctangent law
by -1.35 to +1.16 LSB about its mean (counts 0, 3, 8, 16, ..., 56, 61, 64,
run folders ``build/blocks/interp_ip_sweep-tt_s1_<count>``). The fundamental
of pair B per unit fell from 25.5 uA at 3 units to 17.2 uA at 56 units, and
that of pair A rose from 16.8 uA to 23.9 uA as its count fell from 61 to 8.

Cause
-----

A shared pair's current density follows its count. The pair gates swing only
0.31 V in these runs, so the pairs are not fully switched at high counts and
each pair's current waveform changes shape with its count.

Fix
---

Each group of eight units now has its own A and B pairs (2.5 um each, the
same total gate width per side). Every group except the one holding the
boundary carries either none or all of its eight units, so every conducting
pair runs at one current density. The same sweep then gave -0.22 to +0.31 LSB
(``interp_ip_sweep-tt_s2_<count>``), and the full sweep of counts 0 to 64 with
the final drivers gave -0.28 to +0.28 LSB (``interp_chk_sweep-tt_f2_<count>``).
The interpolator gains 28 devices.
