===============================================
Divider clock bias does not recover from a ramp
===============================================

Symptom
-------

In the startup bench at tt the carrier never started: the ramped run had one
rising edge in 75 ns, while the settled run from the held divider state ran
normally. The latch nodes sat at vdd, and the clock gates ckp and ckn averaged
0.05 V against about 0.95 V in steady state (diagnostic reruns of the bench's
ramp deck with the divider nodes saved).

Cause
-----

The bench's clock keeps its common mode while vdd ramps from 0 V, so the
coupling capacitors CK1 and CK2 start with the whole common mode across them
and the clock gates near 0 V. Their bias comes from the trim ladder through
three PMOS select switches in series, each with its well at vdd. While the
ladder taps were low, those switches were below threshold and could not lift
the gates, so the clock pairs stayed off and the latches carried no current.
The ladder itself charged slowly through 11 kohm, because its PMOS steps are
nearly off at a low tap voltage and their channel capacitance is about 2 pF.

Fix
---

Every select switch is a transmission gate, so its NMOS passes the taps while
they rise. RS is 2.75 kohm with a 90 uA sink (was 11 kohm with 20 uA) and RK
is 2.5 kohm (was 10 kohm), so the ladder and the coupling capacitors charge
within a few nanoseconds once the bias current is up. The select switches are
2 um wide (were 0.5 um). In a diagnostic rerun at tt the divider started
22 ns after the ramp began and the output phase drifted towards its final
value with a time constant of about 10 ns, still set by the PMOS ladder steps.

The ladder and its select trees were later replaced by a current-steering
trim (note "Ladder trim still holds the clock bias after a ramp").
