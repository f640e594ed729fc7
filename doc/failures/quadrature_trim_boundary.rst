====================================================
Quadrature bench: trim choice on a decision boundary
====================================================

Symptom
-------

A four-sample run of the quadrature row at tt
(``build/signoff/quad_s3_try4``) stopped on sample 3 with "the run chose
trim 3, the measured steps give 2", although every edge had been measured.

Cause
-----

The untrimmed skew of that sample was 0.5006 degree, within 0.001 degree
of the boundary between codes 2 and 3. The run chooses from its own copies
of the edges, while the check recomputes the choice from the edges as the
log prints them to seven digits, so the two fell on either side.

Fix
---

The check accepts the run's code when it differs from the recomputed one
by one code and the skew lies within 0.005 degree of the boundary between
them. Both codes leave the same error there. The log of sample 3 then gives
trim code 3 and 0.33 degree.
