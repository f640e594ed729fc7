===============================================
A group's source lines coupled pair A to pair B
===============================================

Symptom
-------

The source lines sa_k and sb_k of each group run side by side up their array
column, 1.9 um apart over about 104 um. The extraction (2026-12-21) gave 2.9
to 3.5 fF between sa_k and sb_k and 1.3 to 1.5 fF to the neighbouring
column's line of the other path, with 11 to 15 fF on each line.

Cause
-----

A pair's common source swings at twice the carrier with the phase of its own
path. Coupling puts part of the other path's swing into it, and the pair's
switching can turn that into a fundamental component of the wrong phase. The
effect was not simulated. The coupling was removed instead.

Fix
---

Every source line now runs between two vss shields on Metal3, 0.955 um to
either side and tied to every row tap, so sa_k and sb_k see the same
surroundings. The coupling fell to 0.25 to 0.89 fF (the rest is in the bends
above the array), at the cost of 18.1 to 20.2 fF on each line against 4 fF
that the schematic had assumed.
