==============================================================
Buffer: the CMOS chain distorts the duty cycle at ss_cold
==============================================================

Symptom
-------

With the limiting chain switching the converter fully at ss_cold, the duty
cycle at ``out`` still moved from 37 % to 70 % with small changes of the
converter and the inverters. With the centring resistor cut from 20 kohm to
12 kohm the output duty at ss_cold rose from 55 % to 67 % (code 0
amplitude), and with a second inverter of 3u/6u in place of 3u/4.5u it fell
to 37 %, while the duty at the converter output ``ya`` stayed between 47 %
and 49 % in every case. A converter with 2 um devices and a 1u/2u first
inverter left the second inverter's output at 30 % and the output without a
carrier. These runs used the buffer alone, driven by sine sources as in
``buf_drive.sp``.

Cause
-----

At ss_cold the nodes of the CMOS chain move as slow triangles (the
converter output needs about 0.2 ns to cross from 0.2 V to 0.9 V), so any
difference between an inverter's threshold and the centre of its input
becomes a large shift of its edges. The first inverter cannot sharpen the
edges, because it is near threshold for a large part of each half period.

Fix
---

The inverters are sized for ss_cold (1.5u/3u, 3u/5u, 8u/16u) so that the
duty at ss_cold is near 50 % at the buffer alone, and the converter runs
at 200 uA. In the whole IP the output duty is 52.9 % at ss_cold and 46.0 %
at ff_cold (``buf_code-ss_cold_r3``, ``buf_code-ff_cold_r3``). The spread between
the corners uses most of the 45 % to 55 % window, so any change to the
converter or the chain must be run at both corners.
