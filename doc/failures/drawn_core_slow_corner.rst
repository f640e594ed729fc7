=======================================================
Slow-corner duty change read as phase on the drawn core
=======================================================

Symptom
-------

With the drawn core, the dnl row read 2.521 LSB at ss_cold and 2.057 LSB at
ss_hot, and the function row up to 1.840 LSB at ss_cold (CI run of commit
9725579), against 0.500 LSB for dnl on the schematic at ss_cold and at most
0.617 LSB at the summing node in the core bench. At ss_cold, from code 31 to
code 32, the output's rising edge stepped back by 4.2 degrees while the
summing node stepped on by 3.1 degrees.

Cause
-----

The benches took the output's rising crossing of vdd/2 as its phase. At the
slow corners the output's duty cycle moves with the code: in the dnl bench
at ss_cold it falls from 54.9 % at code 0 to 50.6 % at code 31 and returns
to 54.5 % at code 32 (``build/signoff/w19_dnl_ss_cold``, ``signoff sim`` on
the work tree of the commit that brought this note). A duty change moves the
rising and falling edges in opposite directions and leaves the carrier's
fundamental in place, so the rising edge counted half of it as phase. On the
same waveforms the fundamental steps by +1.022 LSB from code 31 to 32 and
gives a DNL of 0.519 LSB, where the rising edge steps by -1.521 LSB and
gives 2.521 LSB.

Codes 31 and 32 were also held at ss_cold with parts of the extracted wiring
taken out (``build/blocks/w_*-ss_cold_d31`` and ``_d32``, 2026-12-21). The
step of the output's rising edge and the summing node's amplitude at code 31
were:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Rising-edge step (deg)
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

These steps are duty changes at the output, not phase. The pair-gate nets'
wiring (about 16 fF each, against 5 fF estimated) makes most of them; how it
reaches the duty, through the summing node's amplitude and DC and the
DC-coupled limiting stages of the buffer, was not isolated further.

Fix
---

The dnl and function rows read the phase of the output's fundamental at
2.5 GHz over whole carrier periods (``phase.fundamental``), the last two of
each held code or chain slot, and print the duty and the rising-edge phase
beside every phase. The circuit is unchanged. In the CI run of commit
30dc36c the dnl row reads 0.514, 0.519, 0.582 and 0.522 LSB and the
function row's worst segment 0.811, 0.821, 1.070 and 0.795 LSB at tt,
ss_cold, ss_hot and ff_cold, and the duty stays within 46.4 to 54.9 % at
every code of the dnl bench.
