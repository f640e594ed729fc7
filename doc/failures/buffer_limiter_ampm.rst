========================================================
Buffer: amplitude-dependent delay of the limiting stages
========================================================

Symptom
-------

In the whole IP, the output at code 16 (0.707 of the amplitude) lags the
output at code 0 by 2.41 ps at tt, 2.33 ps at ss_cold, 1.94 ps at ss_hot and
1.94 ps at ff_cold (``buf_code-*_r3``). The limit is 0.9 ps.

Cause
-----

The stage that takes the signal from its linear range into limiting
changes the shape of its output with the amplitude, and its load pole then
delays a square-like wave less than a sine. Without source peaking the
limiting stages have nothing to cancel this, and the peaking that did so in
the earlier design costs too much gain at the slow corners (see "Buffer:
source peaking costs the slow-corner gain"). Part of the figure is the
shape of the summing waveform, whose third harmonic differs between code 0
and code 16.

Fix
---

Open. The target is missed at every corner.
