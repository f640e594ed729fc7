==========================================
Slow-corner phase error on the drawn core
==========================================

Symptom
-------

With the drawn core, the whole-IP function row reads up to 1.847 LSB at
ss_cold and the dnl row 2.506 LSB at ss_cold and 2.043 LSB at ss_hot (CI run
of commit e623a73), against 0.500 LSB for dnl on the schematic at ss_cold.
The core bench, which measures the summing node of the same extraction,
reads at most 0.619 LSB. At ss_cold, from code 31 to code 32 the summing
node steps by +3.1 degrees and the output by -4.2 degrees, and the summing
node's amplitude is 0.241 V against 0.277 V on the schematic.

Cause
-----

Not isolated yet. Codes 31 and 32 were held for 3.5 ns at ss_cold with the
reduced extraction, once whole and once with parts of its wiring taken out
(``build/blocks/w_*-ss_cold_d31`` and ``_d32``, 2026-12-21). The output step
and the summing node's amplitude at code 31 were:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Output step (deg)
     - Summing amplitude (V)
   * - schematic
     - +3.3
     - 0.277
   * - extraction
     - -4.2
     - 0.241
   * - extraction, pair-source wiring cut to the 4 fF estimate
     - -4.0
     - 0.242
   * - extraction without the summing nodes' wiring
     - -3.4
     - 0.260
   * - extraction without the pair-gate nets' wiring
     - +2.2
     - 0.258
   * - extraction without any wiring
     - +3.2
     - 0.272

The devices of the extraction behave as the schematic's, and the pair-gate
nets' wiring (about 16 fF each, against 5 fF estimated) causes most of the
error. They slow the drivers' edges behind their 1 kohm loads, and the
DC-coupled limiting stages, which have little gain to spare at the slow
corners, turn the change at the summing node into an edge shift that depends
on the code.

Fix
---

Open. Shorter gate tracks (or fewer shields beside them) and a driver that
holds its edges with the measured load are the next attempts, each to be
checked with the dnl bench at ss_cold.
