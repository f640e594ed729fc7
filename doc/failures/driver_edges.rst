==================================
Pair-driver edges stay near 130 ps
==================================

Symptom
-------

In the whole IP at tt with static codes the pair gates swing 0.48 V
single-ended, but their 10-90% edges take 126 to 135 ps against a 50 ps
target (``build/blocks/interp_chk_sweep-tt_f2_<count>``). The corners give
the same picture.

Cause
-----

The driver cannot sharpen what it receives. The divider's latch nodes swing
0.32 V at tt with ramps of about 130 ps, and the selector passes 0.30 V to
the driver. An 8 um input pair at 0.35 mA per side has a gm/Id of only 6 to 8,
so a CML stage with a 0.4 to 0.5 V output swing has a gain of 1.3 to 1.5 and
its output follows the input slope. The gate node itself is not the limit. A
10 ps input step into a 0.9 mA driver with 400 ohm loads gave 40 ps edges into
the pairs (about 50 fF per gate node).

The following were tried with an ideal 0.3 V sine in a diagnosis deck and
then in the whole IP. None brought the edges below 85 ps.

* A second stage (0.25 to 0.5 mA ahead of 0.9 mA).
* A cross-coupled pair in the output stage. Below unity loop gain it slows the
  small-signal pole as much as it adds gain.
* 12 and 16 um input pairs. They load the divider, whose swing at ss_hot fell
  from 0.27 V to 0.22 V.
* 0.7 to 1.1 mA with 390 ohm to 1 kohm loads.

Fix
---

Open. Edges of 50 ps need either latch outputs with edges near that figure
or about three gain stages per path at close to 1 mA each, which the 8 mW
limit does not allow. The driver is kept at 0.7 mA with 1 kohm loads, which
holds the swing at or above 0.35 V at every corner. The pair law meets its
target at tt with these edges because the pairs are grouped, as the note
"Shared pairs bend the arctangent law in company" describes.
