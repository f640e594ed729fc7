=================================================
Buffer: source peaking makes the limiter ring
=================================================

Symptom
-------

With 30 fF between the split sources of the second and third limiting
stages, the AM-PM of the limiter chain fell to 0.3 ps, but after a sign flip
the limiter output overshot the final phase by 56 ps and settled over more
than 2.5 ns. The linear stages' output settled within two carrier periods
in the same run, so the overshoot came from the peaked stages. The runs
used the development copy of the buffer bench described in the note
"Buffer: AC-coupled self-biased inverters drop edges".

Cause
-----

The source capacitor sets a zero that lifts the stage's gain at the carrier
and cancels the amplitude dependence of the load pole. The same zero gives
each stage a slow tail in its step response, and two such stages in series
ring after a phase step.

Fix
---

The capacitors are 20 fF in both stages. With an amplitude scaled by 0.707
and the shape held, the delay then changes by 0.08 ps, and the step settles
within 1 LSB 2.8 ns after the sampling edge in ``buf_step-tt_before``. Without
peaking the AM-PM was 3.7 ps.

The source capacitors were later removed together with the split tails,
because they cost too much gain at the slow corners (see "Buffer: source
peaking costs the slow-corner gain").
