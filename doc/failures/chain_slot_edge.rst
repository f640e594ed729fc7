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

The check allows 10 ps beyond one carrier period (``slot_last_edge`` in
``benches/post.py``), which still fails a slot that has lost a pulse, and
``tests/test_post.py`` holds both cases. Read again from the same waveform,
the segment gives 0.973 LSB.
