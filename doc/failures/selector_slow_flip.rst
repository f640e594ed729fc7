==============================
Selector gates flip too slowly
==============================

Symptom
-------

With 1 um break-before-make gates and 0.5 um inverters, the selector took
about 250 ps from the sign edge until the closing switches conducted, and
both switch pairs were off for 106 ps (``build/blocks/sel_tb_tmp-tt``). The
pair driver inputs floated through that gap.

Cause
-----

Each NAND drives the gates of two 6 um crossing switches, about 25 fF, from
1 um devices.

Fix
---

The NANDs were widened to 3 um and the inverters to 2/1 um. The gap fell to
61 ps (``build/blocks/sel_tb_tmp-tt_s2``), the higher switch gate stays above
1.0 V through the flip and the sign line still drives one inverter.
