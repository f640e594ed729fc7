=========================================
Clock offset trim step follows the corner
=========================================

Symptom
-------

With an rppd ladder (122 ohm steps at 20 uA) the trim step was 0.51 degree
at tt (``build/blocks/div2_trim_tmp-tt``), and scaled from the 94 ohm runs
(``build/blocks/div2_quick-*_T1``) about 0.70 at ff_cold, 0.41 at ss_cold and
0.38 at ss_hot, outside 0.5 +- 0.1 degree at ff_cold and ss_hot.

Cause
-----

A DC offset between ckp and ckn moves the clock crossings by a fixed time,
but the latch output follows only part of that shift. At the slow corners
the output crosses later after the clock crossing, while the clock is near
its peak and the offset moves it less.

Fix
---

Each ladder step is now a PMOS in triode with a small rppd in series. The
PMOS resistance rises at the slow corners, most at ss_hot. A ladder of PMOS
alone overcorrected ss_hot (0.71 degree against 0.59 at ff_cold, run folders
``build/blocks/div2_quick-*_P1``), so about a fifth of each step at tt is
rppd. With the final latch sizes the step is 0.49 degree at tt, 0.42 at
ss_cold, 0.57 at ss_hot and 0.49 at ff_cold, monotonic at all four
(``build/blocks/div2_trim-*``). The ss_cold step is close to its lower limit.

The ladder and its select trees were later replaced by a current-steering
trim (note "Ladder trim still holds the clock bias after a ramp").
