======================================================
Limiting buffer: first cut lost signal and had AM-PM
======================================================

Symptom
-------

In the buffer's block testbench at tt the delay from the input's differential
zero crossing to the output's rising edge moved by 15 ps between input
amplitudes 0.3 V and 0.42 V (a ratio of 0.707), against a budget of 0.9 ps.
The duty cycle was 25 to 35 %, and at ss_cold and ss_hot the output did not
toggle at 0.3 V. In the first chain run at tt the carrier stopped after a few
slots.

Cause
-----

The first linear stage was degenerated so heavily (gain 0.36) that the whole
linear path had a gain of 0.13 at 2.5 GHz, and the first limiter saw only
36 mV. Three limiters of gain 2.8 did not limit fully, so the edge time still
depended on the input slope. The mirror-loaded differential-to-CMOS stage
rested at a level that did not track the first inverter's switching point
across corners, which gave the duty-cycle error and the missing toggles.

Fix
---

The linear stages were given gains near one each, the AC coupling was made
large against the limiter's gate, and the limiter chain was given enough gain
to limit fully over the whole input range. The CMOS conversion was made
symmetric, with its switching point set by the signal's own common mode. The
block testbench figures of the redesign are in ``doc/block_checks.rst``.
