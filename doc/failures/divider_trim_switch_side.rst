==============================================
Trim sinks carry more current on the PMOS side
==============================================

Symptom
-------

The first current-steering trim steered each bit's sink to bias_p through a
PMOS and to bias_n through an NMOS, both gated by the trim pin, so it needed
no inverter. In the whole IP at tt, trim codes 3 and 4 gave -0.564 and
-0.014 degree of skew, so they no longer straddled zero
(``build/blocks/div2_trim-tt_t1``). The operating points showed a clock
offset of -3.15 and +2.00 mV at codes 3 and 4 instead of a symmetric pair
(``build/blocks/op-tt_v3``, the same trim with MB2 one finger narrower). An
earlier cut with 1 um switches and 1 um sink fingers gave 4.34 mV per code at
ss_cold against 4.67 mV at tt (``build/blocks/div2_trimop-*``), although
ss_cold needs about 9% more offset than tt for the same step.

Cause
-----

An on PMOS leaves its sink's drain near bias_p (about 0.88 V at tt), while an
on NMOS leaves it a threshold below vdd. The 1 um long sinks
carry 7 to 14% more current at the higher drain voltage, so the bits on the
bias_p side weigh more than those on the bias_n side. At ss_cold a narrow
NMOS switch also squeezed its sink toward triode.

Fix
---

Both switches of a bit are NMOS, one gated by the trim pin and one by a
small inverter, so the sink sees the same drain voltage on either side. The
switches are 2 um per 5 uA and the sinks use the 2 um fingers of the local
diode. The offset at codes 3 and 4 is now -2.47 and +2.47 mV at tt, and the
mean of codes 3 and 4 moved by 0.075 degree (``build/blocks/div2_trim-tt_n1``).
