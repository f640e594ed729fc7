=======================================
A slot's last edge on the slot boundary
=======================================

Symptom
-------

In the whole ``.ci/run`` of commit 1a9888c, chain segment 2 at ss_cold gave
no figure: 'slot 0: no rising edge in the last carrier period'. Its waveform
showed a full carrier at the end of the slot.

Cause
-----

The slot ended at 16.150 ns, and the carrier's rising edges fell at
15.7497 ns and 16.1500 ns, 0.2 ps after the end. The last edge inside the
slot therefore lay 400.3 ps before its end, because the phase was still
moving by a fraction of a picosecond a period, and the check asked for an
edge within exactly one carrier period.

Fix
---

The chain reads each slot's fundamental over its last two carrier periods
(``phase.fundamental``), which counts the carrier's periods from its own
crossings, so an edge that a slowly moving carrier carries across the slot's
end does not fail the read, while a lost pulse or a glitch does.
``tests/test_phase.py`` holds an edge 0.2 ps beyond the window's end and
lost pulses at either end of the window.
