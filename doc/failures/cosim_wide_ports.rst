==========================================
d_cosim drops the high bits of wide ports
==========================================

Symptom
-------

A bench with the logic in the loop stopped advancing at the first change of the
retiming register. ngspice used a full core and printed nothing more. With a
narrower register the run finished, but therm lines above bit 31 never rose.

Cause
-----

ngspice's d_cosim under Icarus (ivlng) passes only the low 32 bits of a
Verilog port to the node vector, and hangs once a single output port is wider
than 64 bits. The first wrapper had one 66-bit output port. The cases were run
on one-module decks with 8, 32, 64, 65 and 66-bit ports.

Fix
---

The d_cosim wrapper ``benches/ingrot_ctrl_cosim.sv`` splits the outputs into
ports of at most 32 bits (``signs``, ``therm_high``, ``therm_low``). Each port
maps to the node vector most significant bit first, so the benches list the
nodes as ``sign_i sign_q t63 ... t0``. The order was confirmed by decoding
codes 2, 33, 65 and 96 through ngspice and reading all 66 lines.
