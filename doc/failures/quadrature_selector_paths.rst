=====================================================
Quadrature error: crossed and straight selector paths
=====================================================

Symptom
-------

With the buffer's DC path removed (note "Quadrature error: the buffer
amplified the summing node's DC"), mismatch samples at tt still showed up
to 0.6 degree between the +I and -I steps, or the +Q and -Q steps, after
the skew was taken out. The budget allows sigma 0.15 degree per path, and
0.1 degree for the selector's straight and crossed paths.

Cause
-----

The fundamental at the selector outputs already carries the error. Its lag
behind the latch nodes is about 13 degrees at tt, the RC of a 6u/0.13u PMOS
switch into the driver's gate. Under mismatch the crossed path differed from
the straight one by -0.4 to +0.85 degree over seeds 1 to 8
(``build/blocks/quad_probe-tt_s*``). The same seed with the selector's
mismatch switched off gave 0.00 degree (``selx-tt_6``), and with only the
four switches mismatched still gave 0.2 and 0.5 degree (``selsw-tt_6``). A
switch 2 nm longer, one sigma of the kit's length spread, moved the path by
0.14 degree on its own (``seldl-tt_nom``), so the switches' length spread
alone gives about 0.3 degree of sigma.

Switches of 24u/0.13u loaded the latch nodes so much that the divider lost
its swing (54 mV peak to peak, ``quad_sel-tt_w24_*``), so the switch cannot
grow to match better.

Fix
---

Open. The lag, and with it the mismatch, scales with the driver's input
capacitance inside ``ingrot_interp``, or the sign could be chosen inside
the driver by two input pairs on shared loads.
