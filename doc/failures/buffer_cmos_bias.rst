================================================
Buffer CMOS conversion loses edges after a step
================================================

Symptom
-------

With the redesigned buffer the whole chain at tt toggles, but after some code
steps the carrier phase drifts by several degrees over the 8 ns that follow,
and after steps that flip a sign with current on the flipped pair (16 to 48)
the output stops toggling for part of the slot. The chain's post script then
finds no rising edge in the last carrier period of a slot, and the settling
bench ends unsettled.

Cause
-----

The differential-to-CMOS stage AC-couples each side of the last CML stage into
the gates of a self-biased inverter, with the gate bias fed through large
rppd resistors. The bias nodes have time constants of several nanoseconds, so
a change of amplitude or duty cycle at a code step moves the inverters'
operating point, and their output common mode wanders (0.76/0.29 V to
0.49/0.47 V on the two sides within one run at tt).

Fix
---

Open. The conversion needs a switching point that follows the signal within a
carrier period, for example resistive feedback around each inverter with a
short time constant, or a replica-biased threshold. The chain, settling,
startup and quadrature rows stay in ``signoff/pending`` until it is done.
