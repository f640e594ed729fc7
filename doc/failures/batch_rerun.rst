=======================================================
ngspice in batch mode reruns the analysis after control
=======================================================

Symptom
-------

The power bench with the logic in the loop printed its figures twice, and its
log showed 'This VVP simulation has already run and can not be reused' after
the first set. The run took about twice as long as its 32 ns of simulated time
at the chain's rate.

Cause
-----

Under ``ngspice -b``, a deck's ``.control`` block runs first, and when it ends
ngspice runs the last analysis once more in batch. A deck whose control block
holds ``run`` and ``wrdata`` therefore simulated everything twice, the second
time without its logic. This was checked on a three-element RC deck, whose
measure was printed twice, with and without a ``.tran`` line. Every deck bench
of the first chain paid the double time, so the rates that were measured
through ``signoff sim`` (7.6 s/ns for a chain segment) were twice the real
ones.

Fix
---

Every control block of the project's decks, and of the decks that the command
benches write, ends with ``quit``, so ngspice exits after the control block and
each transient runs once.
