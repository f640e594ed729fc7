=========================================
d_cosim under Icarus hangs now and then
=========================================

Symptom
-------

One of four chain runs of ``scripts/accuracy.py`` at tt (trap, 6 ps step)
stopped at its start. ngspice had used 3 s of CPU in 12 minutes and waited in
the kernel on a futex, with its second thread, the Icarus simulation, waiting
too. The same deck ran through with other integration settings.

Cause
-----

ngspice's Icarus shim runs the VVP simulation in a thread of its own and hands
control back and forth with two condition variables and no predicate, so a
signal that arrives before the other side waits, or a spurious wake-up, leaves
both threads waiting. A run that meets it never ends, and a signoff run would
fail on its time-out. With about 29 processes with the logic in the loop in a
whole run, one such hang in a run was likely.

Fix
---

The benches run the same RTL through d_cosim's Verilator shim, which calls the
compiled model in ngspice's own thread. ``make`` builds
``build/rtl/ingrot_ctrl_cosim.so`` with ngspice's ``vlnggen`` script. The
output ports stay at most 32 bits wide, because the shim moves bits with a
32-bit shift, and vlnggen kept their order (checked on the generated
``outputs.h`` and by the logic check of every bench). Icarus still runs the
RTL's own tests.
