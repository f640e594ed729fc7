==========================
Interpolator core layout
==========================

1. Design
=========

The interpolator core ``ingrot_interp`` is drawn by ``layout/ingrot_interp.py``
from the kit's PCells (``SG13_dev``: nmos, pmos, rppd, cmim, ptap1, ntap1),
with every wire drawn explicitly. It holds the two pair drivers, the eight
grouped A and B pairs with their cancellation devices, the summing loads and
filter capacitors, the 64 units and the unit-tail line of the schematic. The
cell measures 129.7 x 160.1 um (20,757 um2 bounding box). The pair row, the
unit array and the loads are mirror-symmetric about x = 30 um, and pair B's
driver and gate tracks are pair A's turned half a turn about the centre of
the pair row.

.. image:: interp_layout.png

The floorplan is given in the table below, with x and y in um from the
lower left corner of the unit array.

.. list-table::
   :header-rows: 1

   * - Block
     - Place
     - Contents
   * - Unit array
     - x 0 to 60, y 0 to 130
     - 8 x 8 units in a ring of 36 dummy units, 6 x 13 um cells
   * - Pair row
     - x 7 to 53, y 131 to 143
     - eight columns of A and B pairs, cancellation devices at both ends,
       gate tracks above (A) and below (B)
   * - Driver A
     - x -31 to 7, y 136 to 155
     - loads, input pair A1 A2 A2 A1, tail, half of the ib_drv diode
   * - Driver B
     - x 53 to 91, y 120 to 138
     - driver A turned half a turn
   * - Loads
     - x 12 to 48, y 142 to 157
     - summing resistors and filter capacitors, vdd rail on Metal5 above
   * - Unit-tail line
     - x 62 to 95, y 0 to 71
     - line devices and their net lines, PMOS mirror in its own well

The metals are used as listed below.

.. list-table::
   :header-rows: 1

   * - Layer
     - Use
   * - Metal1
     - device wiring, gate jogs, row taps and vss straps
   * - Metal2
     - t/tb bus, summing lines and gate tracks, drain bars
   * - Metal3
     - source lines sa_k and sb_k with their vss shields, tail_bias, vss
       trunks, line nets
   * - Metal4
     - summing-node risers, load tops, ib_drv
   * - Metal5, TopMetal1
     - vdd rail and capacitor plates

2. Unit array
=============

Each unit cell holds the tail (4u/1.25u) and the two steering switches
(1u/0.13u). The tail gates of a row share one poly bar, which carries
tail_bias and is contacted at the two outer active columns to Metal3 straps.
The switch drains rise to the column's source lines. The t_j and tb_j lines
enter from the left edge as a bus of Metal2 tracks, 16 per row at a 0.44 um
pitch, and each ends at its switch gate. The ring of dummy units has the same
devices with every terminal on vss, so LVS drops them. The cells right of
the axis are mirrored.

Units 8k to 8k+7 share the sources sa_k and sb_k, so group k fills one
column and its two source lines run straight up that column. The groups
take the columns from the centre outwards, alternating sides, and each group
takes its rows from the centre outwards, odd groups starting on the other
side of the centre row. The table below gives the unit j in each place, with
row 7 at the top and column 0 on the left.

.. list-table::
   :header-rows: 1

   * - Row
     - Col 0
     - Col 1
     - Col 2
     - Col 3
     - Col 4
     - Col 5
     - Col 6
     - Col 7
   * - 7
     - 55
     - 39
     - 23
     - 7
     - 14
     - 30
     - 46
     - 62
   * - 6
     - 53
     - 37
     - 21
     - 5
     - 12
     - 28
     - 44
     - 60
   * - 5
     - 51
     - 35
     - 19
     - 3
     - 10
     - 26
     - 42
     - 58
   * - 4
     - 49
     - 33
     - 17
     - 1
     - 8
     - 24
     - 40
     - 56
   * - 3
     - 48
     - 32
     - 16
     - 0
     - 9
     - 25
     - 41
     - 57
   * - 2
     - 50
     - 34
     - 18
     - 2
     - 11
     - 27
     - 43
     - 59
   * - 1
     - 52
     - 36
     - 20
     - 4
     - 13
     - 29
     - 45
     - 61
   * - 0
     - 54
     - 38
     - 22
     - 6
     - 15
     - 31
     - 47
     - 63

The centroid of the units on pair B stays within half a pitch of the array
centre at every count. For a linear gradient g in tail current per pitch,
the summed phase moves by at most 0.11 g rad for a gradient along the
columns' height and 0.59 g rad across the columns, against 2.0 g rad at worst
for a row-by-row order (vector sum of the units, counts 0 to 64). The 2% current
sigma of a unit outweighs either term.

3. Pairs, drivers and loads
===========================

Each group's A pair and B pair are two-gate devices (2 x 2.5u/0.13u) around
their shared source, side by side in a 4 um column above the group's array
column. The source lines bend over to the pair columns between the array and
the row without crossing. Pair A's gates are contacted from above and pair
B's from below, so the tracks of the two paths lie on opposite sides of the
row and no gate jog of one path crosses a track of the other. Each pair of
gate tracks runs between vss shields, and the source lines run between vss
shields too. The summing lines outp and outn cross the row inside the pair
devices and rise on Metal4 at x = 27.6 and 32.4 um to the loads. The
cancellation devices are split in halves, one at each end of the row, with
B's halves outermost.

Each driver's pair is split A1 A2 A2 A1 and its drain lines run on as the
gate tracks, fed from the row's end. Pair B's tracks are crossed by the source
lines below the row, so pair A's tracks run 3.5 and 5.5 um past the row's far
end to carry as much wire. The ib_drv diode is split in two halves, one beside
each driver's tail, each a single finger of the tail's 16 um.

Every mirror is drawn in fingers of its reference's width: the ib_drv diode
halves as the drivers' tails (16u/1u), the unit-tail line diode as the unit
tails (24 fingers of 4u/1.25u in two rows) and the PMOS line mirror as its
diode (24 fingers of 3u/1u in two rows). With wider fingers in the first cut,
LVS matched but the driver tails carried 47 % more current and the unit tails
26 % less at ss_cold (note "Mirrors drawn in other finger widths"). The summing resistors and capacitors sit above the row,
each capacitor's top plate brought out through a Metal5 island below it.

4. Verification
===============

The checks below were run on 2026-12-21 from the project root after
``make layout``, last at 08:29 after the mirrors were redrawn (note "Mirrors
drawn in other finger widths"). The wiring figures of section 5 come from
that extraction.

.. list-table::
   :header-rows: 1

   * - Check
     - Command
     - Result
   * - DRC
     - ``signoff run signoff/ingrot_core.toml --only drc``
     - no violation (kit's KLayout deck, one thread)
   * - LVS
     - ``signoff run signoff/ingrot_core.toml --only lvs``
     - 250 devices and 138 ports match
   * - Extraction
     - ``signoff extract signoff/ingrot_core.toml ingrot_interp``
     - ``build/extracted/ingrot_interp.spice``, capacitance only,
       1799 fF of wiring

Magic's netlist holds 486 MOS, because it writes each finger as a device of
its own and keeps the 108 dummy devices, against 242 MOS in the schematic.
``make extracted`` runs the extraction through ``layout/extract.toml`` and
reduces it with ``layout/reduce_netlist.py``: the dummies are dropped and the
fingers of each device merged into one instance with ``m``, which gives 242
devices and every fF of Magic's capacitance. Both configurations simulate the
reduced netlist (``extracted`` key), which signoff matches against the
schematic (note "The extracted core ran 1.7 times slower than its
schematic").

5. Wiring capacitance
=====================

The table below gives each net's total wiring capacitance in the extracted
netlist (to ground and to every other net) beside the wire load that the
schematic carried before the core was drawn.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted (fF)
     - Schematic estimate (fF)
   * - outp / outn
     - 18.72 / 18.87
     - 15 / 15
   * - gap / gan
     - 15.74 / 16.68
     - 5 / 5
   * - gbp / gbn
     - 16.07 / 17.01
     - 5 / 5
   * - sa0 to sa7
     - 18.1 to 20.2
     - 4
   * - sb0 to sb7
     - 18.1 to 20.2
     - 4
   * - tail_bias
     - 194.7
     - 50
   * - das / dbs
     - 18.95 / 19.34
     - none
   * - t_j / tb_j
     - 5.9 to 20.8 / 3.5 to 22.7
     - none

Of the summing nodes' capacitance, 4.87 fF lies between outp and outn. Each
path's gate lines share 6.35 fF (gap, gan) and 6.03 fF (gbp, gbn), and the
coupling from any gate line of one path to the other path's is at most
0.033 fF. Between sa_k and sb_k of one group it is 0.25 to 0.89 fF. Counting
the coupling between a path's two lines once more, as a differential swing
sees it, the two paths load their drivers alike within 0.01 fF (22.09 and
22.10 fF on gap and gbp, 23.03 and 23.04 fF on gan and gbn).

6. Rebuilding
=============

``make layout`` writes ``build/gds/ingrot_interp.gds``. The picture above is
made by ``layout/plot_layout.py``:

.. code-block:: sh

   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot_layout.py
