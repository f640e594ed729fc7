=========================================
Divider latches with light pairs stall
=========================================

Symptom
-------

With 6 um data and hold pairs and 525 ohm loads, sized to keep the latch
nodes light, the divider in the whole IP at tt swung 25 mV single-ended
instead of 0.3 V (run folder ``build/blocks/div2_quick-tt``, a copy of
``benches/blocks/div2_load.sp`` without its flip run). In a smaller deck with
the selector and 15 fF in place of the driver gates, 16 um pairs at the same
load gave 0.18 V (``build/blocks/div2_var-tt_a``).

Cause
-----

At 0.29 mA per device a 6 um pair sits in strong inversion, so the hold
pair's loop gain (gm times the load) is close to one and the latch hardly
regenerates. Below 0.3 V of input the data pair is not fully switched either,
so each latch passes a smaller swing to the other.

Fix
---

The loads were raised to about 800 ohm, the data pairs to 16 um and the
hold pairs to 12 um, which gives a loop gain near two. The latch nodes now
swing 0.32 V at tt into the selector and drivers.
