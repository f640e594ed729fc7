=================================================
Quadrature bench lost its measures between runs
=================================================

Symptom
-------

In the CI run of commit 1d9d833 eight of the sixteen quadrature samples
stopped with "the run chose trim 3, the measured steps give 1" or the like. The trim code chosen
inside ngspice did not match the one computed from the same edges afterwards.

Cause
-----

Each ``run`` in an ngspice control block makes a new plot, and the measures of
the trim-3 run were no longer reachable by name once the trim-4 run was
current, so the skew used for the choice mixed two runs' values.

Fix
---

The skew of each run is now computed right after its own measures and kept in
a control-block variable, and the choice adds the two variables. The fix was
run on two mismatch samples at tt with ``signoff sim``. In one the two codes
agreed (trim 1), and the other lost its edges before any choice could be made,
so it failed as it should. The CI run that it lands with is the first whole
run of it.
