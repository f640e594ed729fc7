==================================================================
Buffer: a quiet line for the linear stages moves the duty cycle
==================================================================

Symptom
-------

To shorten the held-code start at ss_cold, the linear tails and the bleed
reference were given a tail line of their own (``nl``, a 20 uA diode fed
from the PMOS mirror of ``nb``), away from the limiting and converter tails
on ``nb``. The held code 16 then read -0.03 LSB after 3 ns at ss_cold
(``buf_hold_final2-ss_cold``, against 0.55 LSB with one line) and the 16 to
48 step 0.09 LSB at 3.3 ns, but the duty cycle at ss_cold rose to 55.1 %,
55.5 % and 55.1 % at codes 0, 16 and 32 (``buf_code_final2-ss_cold``),
outside 50 +- 5 %. At ss_hot it rose to 54.6 % at code 16 and at ff_cold
it fell to 46.3 %.

Cause
-----

The duty at ss_cold depends on the line that the linear tails share. With
only the linear tails moved back onto ``nb`` the duty at code 16 returned to
52.1 % (``buf_duty_x3-ss_cold``, code 16 only), while 100 fF added on
``nb`` left it at 55.2 % (``buf_duty_x1-ss_cold``), so the amount of
ripple on ``nb`` is not what matters. The mechanism has not been found.
The held-code start depends on the same choice: with the linear tails on
the line that the limiting stages kick, the first lobe of the summing
waveform leaves the output edge at 2.4 ns at ss_cold about 3 ps late.

Fix
---

None kept. All tails share ``nb``, which holds the duty within 46.7 % to
52.4 % over the corners, and the held-code figure at ss_cold after 3 ns
stays at 0.55 LSB (it is 0.02 LSB after 3.5 ns).
