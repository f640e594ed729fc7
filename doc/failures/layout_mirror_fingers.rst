=====================================
Mirrors drawn in other finger widths
=====================================

Symptom
-------

With the first cut of the drawn core, the dnl bench read 2.67 LSB at ss_cold
(``build/signoff/chk2_dnl_ss_cold``, 2026-12-21) against 0.50 LSB on the
schematic, and the summing node's amplitude at code 16 fell from 0.201 V to
0.129 V (``build/blocks/w_*-ss_cold_w``). The output started at about 2 ns
and its phase was still moving at 3.5 ns, differently at every code. LVS
matched.

Cause
-----

Three mirrors were drawn with other finger widths than their references,
with the right total width, so LVS could not see it. The driver tails were
14 fingers of 16 um against ib_drv diode halves of 4 um, and drew 0.896 mA
instead of 0.611 mA at ss_cold, which pulled the pair gates and sources down
until the unit tails left saturation. The unit-tail line diode was 12 fingers
of 8 um against unit tails of 4 um, so the line sat 19 mV low and every unit
gave 9.5 uA instead of 12.8 uA. The PMOS line mirror was 6 um against its
3 um diode. At these widths the kit's narrow-width shift of the threshold is
tens of millivolts.

Fix
---

The line diode is now 24 fingers of 4u/1.25u and the PMOS mirror 24 fingers
of 3u/1u, each in two rows. The ib_drv diode halves are single fingers of
the tails' 16u/1u, so the schematic's reference became 32u in two fingers
and the bias cell now gives ib_drv 100 uA (40 PMOS fingers). At ss_cold the
extraction and the schematic then agree on the driver tails (0.618 mA), the
line (449.4 and 449.7 mV) and the unit tails' drains (234 and 233 mV)
(``build/blocks/line_d-ss_cold_red4`` and ``line_ds-ss_cold_sch4``).
