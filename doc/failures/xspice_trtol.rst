=============================================
The logic's XSPICE devices slow the whole IP
=============================================

Symptom
-------

A chain segment (140 ns) took 13.5 to 14 minutes with eight runs side by side
in a whole ``.ci/run`` of commit 4398755, close to its 15-minute limit, while
a held-code run of the same circuit without the logic ran about 1.3 times
fewer time points per nanosecond.

Cause
-----

When a circuit holds any XSPICE device, ngspice lowers the transient
truncation tolerance trtol from 7 to 1 for the whole circuit, and prints
'Reducing trtol to 1 for xspice 'A' devices'. The logic's bridges and d_cosim
are such devices, so every bench with the logic in the loop ran a local error
control seven times tighter than the held-code benches, for the analog
circuit as a whole.

Fix
---

The benches with the logic set the control variable ``xtrtol`` to 7 before
they run, which keeps the default trtol. With trap at a 6 ps step, the first
six slots of chain segment 0 then ran at 3.73 s/ns against 4.67 s/ns and read
within 0.096 LSB of a gear run at a 2 ps step with trtol 1
(``scripts/accuracy.py`` decks at tt, 2026-12-20 at 00:09, commit 4398755 with
the change), inside the chain's 0.15 LSB.
