==================================================
Pair B's gate nets carried more wire than pair A's
==================================================

Symptom
-------

With both drivers above the pair row and pair B's tracks below it, B's driver
outputs ran to the axis and down through the row. The extraction gave
18.9 fF (gbp) and 20.1 fF (gbn) against 15.8 fF (gap) and 16.5 fF (gan), a
difference worth about 3 ps of path delay behind the drivers' 1 kohm loads.

Cause
-----

B's route held 17 to 18 um more Metal3 than A's, and it crossed A's tracks
and the summing lines. Open Metal3 stubs on A's outputs over the driver's tail
(6 to 17 um long) added only 0.3 to 0.7 fF, so they could not make up the
difference in reasonable space.

Fix
---

B's driver is now A's driver turned half a turn about the centre of the pair
row, and each driver's drain lines run on as its own tracks from its end of
the row. The 0.7 and 1.0 fF left over, from the source lines that cross B's
tracks below the row, are matched by running A's tracks 3.5 and 5.5 um past
the far end of the row. The load that a differential swing sees (a net's
capacitance plus once more its coupling to its partner line) now differs by
0.01 fF between the paths in the extraction of 2026-12-21.
