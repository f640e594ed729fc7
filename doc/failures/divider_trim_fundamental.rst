============================================================
Trim step read on the latch crossings instead of the carrier
============================================================

Symptom
-------

The divider's trim had been sized to 0.49 to 0.55 degree a code from the zero
crossings of the latch outputs (the former ``benches/blocks/div2_trim.sp``).
Read in the output's fundamental at codes 0 and 32 (bench ``trim``, the
drawn core extracted, the rest schematic), the carrier moved by 0.710 degree a
code at tt, 0.760 at ss_cold, 0.772 at ss_hot and 0.745 at ff_cold, with a
range of +-2.48 to +-2.70 degrees (``build/signoff/ingrot.sim.trim`` at tt and
``build/signoff/trim_before`` at the other corners, 2026-12-21).

Cause
-----

The trim offsets the clock's DC bias, which moves each clock crossing and
changes the shape of the latch waveform as well as its timing. The latch's zero
crossing moves by less than its fundamental, and the drivers, the
interpolator and the buffer follow the fundamental. The two readings of one
run differed by a factor of about 1.4 in the same window, so the gap lay in
the reading and not in settling.

Fix
---

Both trim resistors were scaled to 0.70 times their resistance (PMOS 35 to
50 um, rppd 1.0 to 1.4 um wide), which keeps the sink currents, the mirror
fingers and the rppd share. The carrier then moves by 0.502 degree a code at
tt, 0.533 at ss_cold, 0.542 at ss_hot and 0.529 at ff_cold, monotonic at all
four, with a range of +-1.76 to +-1.90 degrees (``build/signoff/trim_fix1``).
The trim step is now read only in the carrier, by the rows ``trim_step`` and
``trim_monotonic`` of the sign-off configuration.
