======================================
Waveform reader refused repeated times
======================================

Symptom
-------

In the CI run of commit 1d9d833 the settling run at ss_hot stopped with "time
is not strictly increasing" instead of giving a figure.

Cause
-----

ngspice writes a point twice, at the same time, where a source breakpoint
falls, and ``read_wrdata`` treated any step of time that was not positive as a
garbled file.

Fix
---

``read_wrdata`` keeps the later of two points at the same time and still fails
where time runs backwards; two tests cover both cases. Run again on the same
waveform, the settling post script reads it and reports the divider state
failure at 0.4 ns, as at ss_cold.
