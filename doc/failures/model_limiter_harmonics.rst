==================================================
Model limited the summing node's unfiltered sum
==================================================

Symptom
-------

The first model read the phase of every code from the ideal limiter's
fundamental of the superposed summing-node waveform. Against the transistor
run of codes 0 to 32 it agreed within 0.772, 0.952 and 0.659 degrees at tt,
ss_cold and ff_cold, and missed at ss_hot with 1.092 degrees against 1 degree
(``signoff sim`` of the model bench, 2026-12-22, work tree of commit 2fbb171).

Cause
-----

Codes 8 and 24 reach the summing node with the same amplitude, yet the
output read against the ideal limiter's phase of their own summing node
differed between them by 1.26, 1.64, 1.84 and 0.86 degrees at tt, ss_cold,
ss_hot and ff_cold. Read against the summing node's fundamental, they
differed by only 0.03 to 0.27 degrees. The buffer's two linear stages filter
the summing node's third and fifth harmonics before the first limiting
stage, while the model limited the unfiltered sum. An AM-PM delay in
amplitude alone could not fit both codes.

Fix
---

Every block run also saves the first limiting stage's input, and the model
passes each code's sum through the linear stages' gain at the 1st, 3rd and
5th harmonics, fitted from the runs, before the limiter ("ingrot phase
model", section 4.2). Agreement then read 0.233 to 0.445 degrees and INL
0.610 to 0.807 LSB at the four corners (``signoff sim``, 2026-12-22, work
tree of commit 0f2091e).
