==========================================================
Buffer: AC-coupled self-biased inverters drop edges
==========================================================

Symptom
-------

A CMOS stage made of inverters biased by their own feedback resistor, each
AC-coupled (30 fF) to one side of the last limiting stage, gave 50 % duty at
tt and an AM-PM of 0.3 ps. After a sign flip of pair A with 32 units on each
pair, the output lost two to four rising edges and the remaining edges
settled with a time constant near 0.5 ns, still 2.5 ps off 2.6 ns after the
flip. The runs used a development copy of the buffer bench, with the
interpolator's netlist driven by sources in place of the divider and
selector.

Cause
-----

The coupled swing at the inverter input was only 0.2 V peak to peak, so the
shift of its mean that a 90 degree phase step leaves on the coupling
capacitor was enough to stop the inverter from switching until the
feedback resistor had restored the bias. Faster coupling (15 fF, 5 kohm)
cut the swing until the chain no longer reached full swing.

Fix
---

The CMOS stage is DC-coupled. A mirror-loaded pair switches at the
differential crossing of the last limiting stage, and a 40 kohm resistor
from the first inverter's output back to the pair's output centres that
node on the inverter's threshold. The in-company step run
(``buf_step-tt_before``) gives 0.03 LSB at 3.3 ns after the sampling edge.

The resistor is now 20 kohm, because the offset current of the mirror
flows through it. In the buffer alone at ff_cold (``buf_drive.sp``, four
200 uA limiting stages), 80, 40 and 20 kohm gave 42.8 %, 44.8 % and 46.8 %
duty.
