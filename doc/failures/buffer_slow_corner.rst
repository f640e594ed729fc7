==========================================
Buffer: no carrier at the slow corners
==========================================

Symptom
-------

In the whole IP at ss_cold (``buf_code-ss_cold_before``, the earlier design
with four limiting stages at 60 to 80 uA and 6 to 7 kohm loads) the buffer
output stayed at a rail at codes 0, 16 and 32 (swing 0.4 % of vdd), while
the limiter input carried 0.13 V (codes 0 and 32) and 0.10 V (code 16) of
fundamental. At ss_hot the swing was 0.8 % of vdd. The same design toggled
with full swing at tt and ff_cold.

Cause
-----

Two effects added up at ss_cold.

The gain of a resistively loaded pair is close to its gm/I times the swing
of one side, and at 2.5 GHz it is further cut by the load pole. With 60 uA
tails and 7 kohm loads the swing of one side is near 0.16 V at ss_cold,
where the tails carry 78 % of nominal (ib_buf near 31 uA), so each stage
gave 1.1 to 1.6 at the carrier and the chain stopped near 0.2 V peak to
peak. A sweep of four identical stages in a chain at ss_cold showed that
the gain at 2.5 GHz stays below 1.9 for pairs from 2 um to 6 um and tails
from 60 to 300 uA, and reaches 1.7 to 1.9 only with 3 to 4.5 kohm loads at
160 to 300 uA. The gain at DC follows the swing of one side.

The CMOS stage was the second limit. An LV inverter held at its own
threshold at ss_cold carries only 2.2 uA (1u/3.2u, against 28 uA at tt),
because both devices sit near threshold at 1.08 V and -40 C. The first
inverter, centred by 40 kohm from its output, gave no gain, and the offset
current of the mirror-loaded pair across that resistor held its output at
0.62 V or above (``buf_drive-ss_cold_before``), so the second inverter never
switched. A
fan-out-of-3 inverter has 78 ps of delay at ss_cold, so every node of the
CMOS chain needs near full swing and low fan-out at that corner.

Fix
---

Four limiting stages with 0.35 V on each side switch the converter fully at
code 16 at ss_cold: 4 um pairs (two fingers) with 160 uA and 4.4 kohm in
the first two stages and 200 uA and 3.5 kohm in the last two. The converter
runs at 200 uA, its centring resistor is 20 kohm to keep the offset of the
mirror small, and the three inverters are 1.5u/3u, 3u/5u and 8u/16u. In the
whole IP the output then toggles with full swing at every corner, with a
duty cycle of 46.0 % to 52.9 % (``buf_code-*_r3`` at tt, ss_cold, ss_hot
and ff_cold). The buffer draws 1.52 mA at tt against 0.99 mA before
(``buf_supply-tt_r3``), and its AM-PM is 1.9 to 2.4 ps (see "Buffer:
amplitude-dependent delay of the limiting stages").
