=====================================
Divider swing collapses into its load
=====================================

Symptom
-------

In the divider's block testbench, with 25 fF on each output, I and Q swung
0.26 to 0.28 V single-ended at tt. In the first whole-chain runs at tt the
same outputs swung only 0.16 V (0.95 to 1.11 V), and the interpolator's pair
gates saw about 0.15 V.

At ss_cold and ss_hot the divider hardly divides at all in the chain: its Q
output moves by 0.03 to 0.07 V and its crossings come at irregular times, so
the divider state check of every chain segment fails at 0.4 ns (CI run of
commit 1d9d833).

Cause
-----

The divider outputs drive two 6 um PMOS crossing switches each and, through
them, the interpolator's 20 um pair gates, besides the other latch's data pair.
That is several times the 25 fF of the block testbench, so the 585 ohm loads
round the 2.5 GHz square wave and the pairs are no longer fully switched. A
pair that is not fully switched gives a current waveform whose shape depends
on its unit count, which bends the arctangent law.

Fix
---

Open. The divider is being resized against its real load (the selector and
interpolator in its block testbench, ``benches/blocks/div2_load.sp``), with
lower load resistance, more current or CML output stages. The chain rows stay
in ``signoff/pending`` until it is done.
