==========================================
Divider swing falls short at slow corners
==========================================

Symptom
-------

In the whole IP the latch nodes swing 0.311 V at tt and 0.360 V at ff_cold,
but 0.280 V at ss_cold and 0.261 V at ss_hot (``build/blocks/div2_load-*``),
against about 0.3 V at every corner.

Cause
-----

The tails give 0.438 mA at ss_cold and 0.477 mA at ss_hot, although the
local diode carries 37.4 and 37.9 uA, which is 0.53 to 0.54 mA by ratio. At
1.08 V the data pair's Vgs leaves about 0.27 V for the clock pair and the
tail together, so the tail runs at or just above its Vdsat and the clock
pairs sit in triode at the clock crossing (Vds 0.126 V against 0.138 V at
ss_cold, 0.128 V against 0.173 V at ss_hot).

Fix
---

Open. Clock shifts of 0.15 to 0.31 V, clock pairs of 16 and 32 um and tails
of 114/0.5 and 228/1 um were tried, and 0.25 V with 32 um and 228/1 um is the
best of them. A larger share of the current or a wider data pair, which
loads the latch nodes more, remains to be tried.
