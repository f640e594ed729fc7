==========================================================
The extracted core ran 1.7 times slower than its schematic
==========================================================

Symptom
-------

Magic's extraction of the drawn core holds 462 MOS devices against the
schematic's 242, and a held code of 3.5 ns in the whole IP took 30.2 s against
17.6 s on the schematic (``interp_hold.sp`` with the interpolator swapped,
tt, 2026-12-21, run folders ``build/blocks/hold_*-tt_speed``). At that rate the
sign-off run would not have fitted its 360 core-minutes.

Cause
-----

Magic writes every finger as a device of its own, and it keeps the 108 devices
of the dummy ring, whose four terminals all sit on vss. ngspice evaluates each
of them at every iteration.

A first reduction that merged the fingers into one instance with ``ng`` set to
their count moved the output by -3.9 ps. The kit gives the fringe capacitance
of its low-voltage MOS as ``cfrw = 2e-16/ng``, so one instance of four fingers
carries a quarter of the fringe of four single fingers. The merge touched the
drivers and cancellation devices on the pair gates and summing nodes, where
this shows. Merging only the long bias devices moved it by 0.07 ps.

Fix
---

``layout/reduce_netlist.py`` drops the dummies, which moved nothing (253.926 ps
before and after), and merges fingers of one width into one instance with
``m`` set to their count and their mean junctions. The multiplier keeps each
finger's geometry and fringe, and the kit scales mismatch with ``m`` as with
the total area. The held code then took 22.4 s and read 253.40 ps against
253.93 ps for Magic's netlist. The remaining 0.5 ps is mostly the kit's own
junction rule: a finger that Magic gives ``as=0`` (because a shared diffusion
was counted on its neighbour) gets its junctions computed again from its width,
so Magic's netlist counts those areas twice. With those zeros set to 1e-18 it
read 252.80 ps. signoff matches the reduced netlist against the schematic
(``extracted`` key) and holds it to Magic's capacitance, which it keeps in
full.
