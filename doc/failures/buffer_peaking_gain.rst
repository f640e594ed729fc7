=====================================================
Buffer: source peaking costs the slow-corner gain
=====================================================

Symptom
-------

With 20 fF between the split sources of the second and third limiting
stages (200 uA, 3.5 kohm), the buffer alone driven by sine sources as in
``buf_drive.sp`` lost its carrier at ss_hot at 0.707 of the amplitude
(swing 57 % of vdd, duty 91 %) and gave 65 % duty at ss_cold. With 160 uA
stages and the same peaking, ss_cold gave 72 % duty and a swing of 84 %.
A single 40 fF capacitor on the first stage changed the AM-PM at tt only
from 3.4 ps to 3.2 ps.

Cause
-----

At the carrier the source capacitor is a degeneration of a few kohm, so the
stage gain at 2.5 GHz drops by about the factor 1 + gm Zs / 2. The chain has
no gain to spare at ss_cold and ss_hot, where the limiting stages give 1.7
to 1.9 each.

Fix
---

The limiting stages have a common tail and no peaking. The AM-PM that the
peaking had removed is back (see "Buffer: amplitude-dependent delay of the
limiting stages").
