====================
ingrot phase model
====================

1. Ideal mode
=============

The ideal mode gives the phase of the interpolator's sum when both paths are
pure sinusoids of equal amplitude and every unit tail carries exactly one unit
of current. Path A is cos(wt) and path B is cos(wt - theta), so that B lags A
by the angle theta between the paths (90 degrees when the divider is exact).
With n of the N unit tails steered to pair B, the sum is::

    s(t) = (N - n) cos(wt) + n cos(wt - theta)

and its phase, as a lag behind path A, is::

    phi(n) = atan2(n sin(theta), N - n + n cos(theta))

A quadrant of b fine bits holds the fine codes k = 0 to 2^b - 1, and code 2^b,
the first of the next quadrant, holds B alone (n = N). The units on pair B
follow one of two weightings:

- linear, n = round(N k / 2^b);
- table, n = T[k] = round(N tan(k d) / (1 + tan(k d))), with d = 90 / 2^b degrees.

The table weighting makes n / (N - n) = tan(k d), so at theta = 90 degrees
only the rounding to whole units is left.

DNL and INL are given in LSB over the quadrant from A alone to B alone, where
one LSB is the nominal step of 90 / 2^b degrees (2.8125 degrees at 5 fine
bits). DNL of step k is (phi(k + 1) - phi(k)) / LSB - 1. INL of code k is its
distance from the straight line through the end points phi(0) and phi(2^b),
in the same LSB. At an angle other than 90 degrees the quadrant spans theta,
so every step is short or long by theta / 90 - 1 LSB on average. That error
shows in the DNL and not in the INL. The worst figure is the one of largest
magnitude, printed without its sign.

The ideal mode holds no waveform shape, no mismatch and no limiter.

2. Decoder table and quadrant mapping
=====================================

The 7-bit code holds the quadrant in its two upper bits and the fine code k in
its five lower bits. Pair A carries I and pair B carries Q, each inverted while
its sign line is high, and the 64 units are shared between the pairs. The
mapping of each quadrant is given in the table below.

.. list-table::
   :header-rows: 1

   * - Quadrant
     - Codes
     - Phase (deg)
     - sign_i
     - sign_q
     - Units on pair B
   * - 0
     - 0 to 31
     - 0 to 87.2
     - 0
     - 0
     - T[k]
   * - 1
     - 32 to 63
     - 90 to 177.2
     - 1
     - 0
     - 64 - T[k]
   * - 2
     - 64 to 95
     - 180 to 267.2
     - 1
     - 1
     - T[k]
   * - 3
     - 96 to 127
     - 270 to 357.2
     - 0
     - 1
     - 64 - T[k]

T[0] is 0, T[16] is 32 and T[31] is 61. The decoder in the RTL, the
testbenches' code mapping and the logic bench's expected outputs are all
compared with this table in the tests. Through the ideal mode at 90 degrees,
every one of the 128 codes lands within 0.272 LSB of code x 2.8125 degrees.

3. Results
==========

The figures below were printed on 2026-12-22 by the command that follows, run
on commit a0fd780 with local changes, with the default of 64 units::

    python3 -m model.ideal --fine-bits 5 --angle ANGLE --weights WEIGHTS

The step and code of each worst figure are given in parentheses, with the
signs read from the same command with ``--codes``.

.. list-table::
   :header-rows: 1

   * - Angle (deg)
     - Weights
     - DNL (LSB)
     - INL (LSB)
   * - 90
     - linear
     - 0.343 (step 0, negative)
     - 1.445 (codes 8 and 24)
   * - 90
     - table
     - 0.425 (step 9, negative)
     - 0.272 (codes 15 and 17)
   * - 80
     - linear
     - 0.357 (step 0, negative)
     - 0.984 (codes 7 and 25)
   * - 80
     - table
     - 0.503 (step 9, negative)
     - 0.501 (codes 9 and 23)

With linear weights the phase bows in an S about the middle of the quadrant.
It falls below the end-point line before code 16 and rises above it after.
The table removes the bow at 90 degrees. What remains is the rounding of each
entry to whole units, which alone takes 0.425 LSB of DNL where T[9] = 21 is
followed by T[10] = 22. At 80 degrees the table no longer matches the paths, and the INL
with table weights grows to 0.501 LSB.
