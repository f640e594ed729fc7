===============================================
Adjacent gate tracks coupled the two pair paths
===============================================

Symptom
-------

The first drawn core ran the four gate nets as adjacent Metal2 tracks (0.22 um
apart) above a pair row of 6 um columns, 62 um long. Its extraction
(``signoff extract signoff/ingrot_core.toml ingrot_interp``, 2026-12-21, DRC
and LVS clean) gave 13.7 fF between gan and gbp, and gate nets of 24.6 fF
(gap), 35.4 fF (gan), 36.1 fF (gbp) and 24.2 fF (gbn) against the 5 fF that
the schematic had assumed.

Cause
-----

Each track coupled to both neighbours along the whole row, so the two middle
tracks carried one path's signal into the other's. Coupling between the A and
B gates pulls each path's phase towards the other's, and the pull changes
sign with the quadrant, so the trim cannot remove it.

Fix
---

The pair row was compacted to 4 um columns of two-gate devices, pair A's
tracks were put above the row and pair B's below it, and each pair of tracks
was put between vss shields. The coupling between the paths' gates fell to at most 0.033 fF and the
gate nets to 15.7 to 17.0 fF (extraction of the final script, 2026-12-21).
