======================================================
Interpolator: a plain NMOS copy moves the unit current
======================================================

Symptom
-------

The first fed unit-tail line copied ``ib`` with a plain NMOS of the unit
geometry into a PMOS diode. Against the four-unit diode it replaced, the
unit current rose by 5.2 % at tt and 12.2 % at ff_cold and fell by 2.5 % at
ss_cold (``op_n32-tt_tt``, ``op_n32-ff_cold_ff_cold``,
``op_n32-ss_cold_ss_cold``).

Cause
-----

The copy's drain sits at the PMOS diode's gate, 0.14 V above the input
diode's drain at tt and 0.32 V above it at ff_cold, and at 1.25 um the
NMOS current rises by about 35 % per volt of drain. Copies of 2.5 um and
3.75 um length still gave +5.3 % to +5.5 % at tt and +10.6 % to +11.6 % at
ff_cold (``op_v2-tt_tt`` to ``op_v4-ff_cold_ff_cold``), because the output
conductance of these devices barely falls with length.

Fix
---

The input diode (``MLI``) and the copy (``MLC``) each have a wide cascode
(32u/1u fingers) whose gate is on ``ib``, so both see one drain voltage
within 3 to 7 mV. PMOS fingers of 3u/1u put ``mirror_gate`` about 0.1 V
above the line at tt, which keeps the PMOS mirror's error small. The unit
current is now +0.66 % at tt, -0.90 % at ss_cold, -0.75 % at ss_hot and
+1.84 % at ff_cold against the earlier design (``interp_line-tt``,
``interp_line-ss_cold``, ``interp_line-ss_hot``, ``interp_line-ff_cold``).
