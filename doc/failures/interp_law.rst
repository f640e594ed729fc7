==============================================
Interpolator phase bends away from the table
==============================================

Symptom
-------

The selector and interpolator block testbench (``benches/blocks/interp_tb.sp``,
tt, ideal CML inputs of 0.3 V single-ended swing through 250 ohm) puts the
summing-node fundamental off the arctangent law by +0.92, -2.27 and -3.54
degrees at counts 16, 32 and 48, and within 0.1 degree at counts 0 and 64.

Cause
-----

Two effects were measured. The fundamental of a pair's current per unit falls
as the pair's current rises (22.5 uA per unit at 16 units, 18.6 uA at 64), so
the pairs are not fully switched at 1 mA with this input swing. The phase of a
pair's current also depends on its count, by about 4 degrees for pair A
between 16 and 48 units, which points at the gate load and the common-source
node changing with the pair's current. Raising the input swing to 0.45 V
moved the per-unit ratio from 1.13 to 1.10 only.

Fix
---

Open. A pair that stays fully switched at every count needs a larger and
sharper gate swing from the divider (see ``divider_real_load.rst``) and a
smaller common-source capacitance; both are being worked on. The phase error
of the chain is listed in ``signoff/pending``.
