============================================================
Quadrature error: the buffer amplified the summing node's DC
============================================================

Symptom
-------

In the CI run of commit a8004e7 the quadrature row read 8.2 to 79.5
degrees at the chosen trim code on 13 of 16 mismatch samples, with
untrimmed skews of -21 to +36.6 degrees, and three samples lost the
carrier at code 64. At nominal the row was clean.

Cause
-----

The divider, selector and pair drivers held their phase within about one
degree under mismatch, and so did the fundamental at the summing node. The
DC at the summing node did not. The latch nodes carry a DC of up to 12 mV,
mostly from the mismatch of the latch pairs, and the selector passes it on
with the sign of its path. With the offsets of the drivers and pair groups,
the DC at the summing node spread over 17 to 39 mV across codes 0, 32, 64
and 96 on seeds 1 to 8 (``build/blocks/quad_probe-tt_s*``). Both linear
stages of the buffer were DC-coupled, with 1.5 and 1.9 times more gain at DC
than at the carrier, and the four limiting stages after them are DC-coupled
too. At the last limiting stage the DC reached 350 mV against a swing of
0.6 V, so each code's rising edge moved by tens of picoseconds, and on seed
5 the converter stopped toggling at codes 64 and 96.

Fix
---

Each linear stage has a capacitor in series with its degeneration resistor
(16 and 20 fF with 2.65 and 1.45 kohm), so neither stage passes DC. Their
split tails are long copies of ``ib`` (12u/2u), because the input DC moves
the tail drains and the output conductance of a 0.3 um tail let about a
fifth of it through. The high-pass corner of each stage is near 1.6 GHz
(0.1 ns), and the resistors were cut so that the gain at the carrier stays
as before.

The corner was set by the held-code start. The operating point holds the
summing node about 0.39 V off balance, and each capacitor must forget that
before the measured edge. With 0.3 ns the edges of a held code were still
moving at 3.5 ns at tt. With 0.15 ns the held code at ss_cold and ss_hot
was 1.3 LSB off at 3.5 ns (``buf_hold-*_hp``). One series capacitor with
cascoded 0.3 um tails matched too poorly, which left 77 % duty at the
output of seed 6 (``quad_try-tt_e6``).

With the fix, seeds 1, 2, 5 and 6 show 0.30 to 0.74 degree between the
steps once the skew is taken out, against 11 to 27 degrees and a lost
carrier before (``quad_probe-tt_s*`` and ``_f*``), and the nominal run 0.03 degree
(``quad_probe-tt_fnom``). The sixteen-sample row read 0.19 to 1.29 degrees
(``build/signoff/quad_s3_full16``), three samples above 1 degree. The rest
comes from the selector (note "Quadrature error: crossed and straight
selector paths") and from the trim choice, which assumes a step of
0.5 degree where the samples measure 0.55 to 0.87.

The capacitors cost time after a sign flip with current on the flipped
pair, because each one forgets the flip's half period only with its own
corner. Settling at ss_cold rose from 3.29 ns (the committed buffer in the
same tree) to 3.38 ns (``build/signoff/quad_s3_settling``), over the
3.3 ns limit, and a held code at ss_cold and ss_hot is 0.45 and 0.41 LSB
off at 3.5 ns against 0.04 LSB before (``buf_hold-*_t10``). Corners of
0.07 and 0.15 ns, a single capacitor, and Rc of 10 and 40 kohm were no
better at ss_cold. This part is open.

Outcome
-------

The attempt was not kept. The long tails on ``ib`` put a large gate
capacitance on a weak line, so a held code at ss_cold and ss_hot was still
0.45 and 0.41 LSB away from its 8 ns phase at 3.5 ns (``buf_hold``, tag
``_t10``). With the drawn core, the dnl bench at ss_cold found too few
rising edges at code 0 (``build/signoff/chk_dnl_ss_cold``), and settling
read 3.380 ns at ss_cold (``build/signoff/quad_s3_settling``) and 3.55 ns
at ss_hot (``build/signoff/chk_set_ss_hot``) against 3.3 ns. Two other
variants had been tried before it: 0.3 um tails on the buffer's line leaked
about a fifth of the input DC (up to about 3 degrees on seed 6), and
cascoded 0.3 um tails gave 77 % output duty on seed 6, because with the
series capacitor the split tails' mismatch reaches the outputs undegenerated.
The buffer stays DC-coupled, and the quadrature row stays open. A buffer
input that blocks DC must also forget the operating point's 0.39 V
imbalance within the held runs and pass the sign-flip steps within 3.3 ns
at the slow corners, with tails that match and sit on a fast line.
