===============================================================
Interpolator: the unit-tail line drifts after a held-code start
===============================================================

Symptom
-------

A held-code run at code 16 read +0.042, +0.055, +0.052 and +0.041 LSB at
3, 3.5, 4 and 5 ns against the same run at 8 ns at tt
(``interp_hold-tt_before``). The summing amplitude rose by 2.2 % between
0.8 ns and 7.6 ns, and the 8 ns reference itself was still moving.

Cause
-----

When the carrier starts, the mean voltage of the 64 tail drains falls by
about 35 mV, and their gate-drain capacitance pulls the shared gate line
down by 3.3 mV. The line carries about 3 pF of gate and was held only by
the four-unit diode on ``ib`` (62 uA), so it recovered with a time constant
of 4.5 ns at tt and 4.3 ns at ss_cold, and was still 0.8 mV low at 7.6 ns.
The unit currents followed the line, and the output phase followed the
summing amplitude through the buffer's AM-PM.

Fix
---

The tails sit on a line of their own, ``tail_bias``, held by a diode of 24
units (``MLD``) at the tails' current density. It is fed six times the
current of ``ib`` through a cascoded NMOS copy and a PMOS mirror, which
holds the unit current within 0.7 % of the earlier design at tt and within
1.9 % at every corner (see "Interpolator: a plain NMOS copy moves the unit
current"). The line now recovers with a time constant of 0.86 ns at tt
and 0.84 ns at ss_cold, and code 16 reads -0.015, +0.012, +0.016 and
+0.015 LSB at 3, 3.5, 4 and 5 ns at tt (``interp_hold-tt_final``). The
line costs 0.45 mA more supply current at tt.

The driver tail line ``ib_drv`` has the same mechanism with a time
constant near 10 ns. It leaves about +0.015 LSB from 3.5 ns to 5 ns at
code 16 and up to +0.038 LSB at code 0 (``interp_hold-tt_final_c0``).
With ``ib_drv`` frozen by 10 nF in a development copy, code 0 fell to
+0.009 LSB at 3.5 ns, but code 16 read -0.050 LSB at 3 ns, because the
driver line's drift partly cancels the buffer's own early start
(``interp_hold-tt_drvcap_c0``, ``interp_hold-tt_drvcap_c16``). The driver
line was therefore left as it is.
