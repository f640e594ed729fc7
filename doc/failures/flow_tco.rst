===============================================
Logic's clock-to-output misses tco when slow
===============================================

Symptom
-------

The logic's stock flow (``flow/run.sh``, run through ``signoff sim`` as the
``flow`` bench on 2026-12-22, work tree of commit 0311117) routes
``ingrot_ctrl`` with no routing, DRC, antenna, slew, capacitance or fanout
violation, but its worst setup slack at the slow corner is -0.157 ns. The path
ends at a ``therm_n`` output, whose clock-to-output is 0.857 ns against the
0.7 ns of tco that every transistor bench then gave the register. The other
slacks are met: setup 0.318 ns at the fast corner, hold 0.289 and 0.123 ns,
recovery at least 2.276 ns and removal at least 0.230 ns.

Cause
-----

The path is 0.43 ns of clock tree in three levels, 0.35 ns of register
clock-to-output and 0.07 ns of inverter at the slow Liberty corner (1.08 V,
125 C) with the 5 % derate. The register holds 68 flip-flops, and Liberty's
fanout limit of 8 binds the clock nets, so a buffer tree needs three levels.
From the Liberty tables alone, with no wires and 10 fF on each output, a
three-level buffer tree gives 0.74 ns at best (0.70 ns at 2 fF), a two-level
tree 0.65 ns but needs a root fanout of 9, the clock pin driving nine leaf
buffers 0.52 ns, and a four-level inverter tree 0.62 ns.

Attempts
--------

The table lists the flow settings that were tried and the worst slack that
each gave at the slow corner.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst slack (ns)
   * - Stock settings, with equal registers merged to 36 and a buffer on every port
     - -0.29
   * - Every register kept, buffers on the inputs only (the root then drove 16 buffers, a fanout violation)
     - -0.13
   * - Clock buffer distance of 20 or 60 um (five-level trees, or no better)
     - worse than -0.157
   * - Clock buffer distance of 40 um, a legal three-level tree (kept)
     - -0.157
   * - A die of 130 um instead of 150 um
     - -0.176

Fix
---

tco was raised to 0.9 ns, in the bridges of every transistor bench and in
the flow's output constraint. The flow then meets every slack, 0.047 ns the
worst, at the slow corner's setup (``signoff sim``, 2026-12-22). The
settling row pays for it: 3.278 ns at ss_cold and 3.269 ns at ss_hot
against 3.3 ns, from 3.058 and 3.024 ns at 0.7 ns (``signoff sim`` of the
settling bench, 2026-12-22). The chain's function row read 0.776 LSB at
ss_cold and 1.038 LSB at ss_hot in the same trial. A clock tree built for
the register (an inverter tree, or leaf buffers driven from the clock pin)
would return the margin, and was not tried.
