=====================================================
Buffer: cross-coupled converters lose the carrier
=====================================================

Symptom
-------

Two mirror-loaded converters at 140 uA each, one per output polarity, each
with its own inverter chain and with 0.5u/1u inverters across the first and
second inverter outputs of the two chains, gave no carrier at ss_cold in the
buffer alone driven by sine sources as in ``buf_drive.sp``. The converter
outputs swung only 0.68 V and the output did not toggle.

Cause
-----

The second converter doubles the load on the last limiting stage, whose
swing fell from 0.82 V to 0.66 V peak to peak, and the cross-coupling
inverters fight the slow edges of the chains at ss_cold rather than
sharpen them.

Fix
---

The buffer has a single converter at 200 uA and a single inverter chain
sized for ss_cold (see "Buffer: the CMOS chain distorts the duty cycle at
ss_cold").
