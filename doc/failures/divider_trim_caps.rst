==================================================
Switched capacitors on the latch nodes barely trim
==================================================

Symptom
-------

The first trim switched NMOS gate capacitors between the I and Q latch
nodes, 0.74 fF per unit (0.6/0.175 um). In the whole IP the step from trim
code 3 to 4 was 0.05 degree at tt, 0.016 at ss_cold, 0.03 at ss_hot and
0.086 at ff_cold (run folders ``build/blocks/quick_cap-*_cap``), against
0.5 degree. Units of 1.4/0.35 um cut the tt swing from 0.32 V to 0.25 V and
gave a step of -0.018 degree at ss_cold (``build/blocks/div2_var-ss_cold_B``).

Cause
-----

The latch output crossing is set mostly by the clock crossing and the
regeneration, and little by the node time constant, so extra capacitance
moves it by a fifth of the R C estimate. Enough capacitance for 0.5 degree
slows the node so much that the swing falls and the step loses its sign at
the slow corners.

Fix
---

The trim now offsets the DC bias of the two clock phases against each other
through a tapped ladder and two select trees, which loads no latch node.

The ladder and its select trees were later replaced by a current-steering
trim (note "Ladder trim still holds the clock bias after a ramp").
