# ingrot

ingrot is a phase-modulator IP for the phase path of a polar transmitter on
IHP SG13G2. It takes a 5 GHz differential clock and a 7-bit phase code and
delivers a constant-envelope 2.5 GHz CMOS carrier whose phase is the code
times 2.8125 degrees. A CML divide-by-2 makes quadrature phases, two crossing
switches pick the quadrant, one CML driver per path restores the edges at the
interpolator's pair gates, and a current-steering interpolator with 64 unit
tails, shared between its I and Q pairs and steered by an arctangent-corrected
thermometer table, sets the phase within the quadrant. A limiting buffer turns
the filtered sum into a rail-to-rail edge.

```
 clk_p/n ─► DIV2 ──I──► SEL_I ──±I──► DRV_A ─► pair A ┐                                 ┌─► limiting ─► out
 5 GHz    (trim[2:0])                                  ├─ loads ─ sum ─► linear stages ─┘   stages    (50 fF)
           └──Q──► SEL_Q ──±Q──► DRV_B ─► pair B ┘        (three poles before the first limiting stage)
                     ▲                    ▲ 64 unit tails, each steered to A or B
 code[6:0] ─► decoder ─► retiming register (upd_clk 250 MHz) ─► sign_i, sign_q, therm[63:0], therm_n[63:0]
 ibias ─► BIAS ─► divider, driver, unit and buffer tails
```

## Results

The whole chain runs on transistors with the logic in the loop and holds its
phase at every locked corner. The table below gives what the run of `.ci/run`
on a clean clone of commit fb5bbcd (2026-12-21, started at 04:28, 34.7
minutes on eight cores) measured, on the schematics with estimated wire
loads. Its verdict was SIGNOFF OPEN for both configurations. Every unmet row
is listed with its reason in `signoff/pending`, and the design failures met on
the way are described in `doc/failures/`.

| Row | Limit | Figure (schematic, run of fb5bbcd) | Status |
|---|---|---|---|
| function_tt: phase error, 128 codes, tt | at most 1.5 LSB | 0.746, 0.670, 0.750 and 0.656 LSB in segments 0 to 3 | met |
| function: phase error, 128 codes | at most 1.5 LSB | worst segment 0.750 LSB at tt, 0.784 at ss_cold, 0.725 at ss_hot, 0.703 at ff_cold | met |
| swing: output swing into 50 fF | at least 80 % | 105.6 to 110.2 % | met |
| dnl: one quadrant, 33 held codes | at most 0.8 LSB | 0.494 (tt), 0.504 (ss_cold), 0.501 (ss_hot), 0.497 (ff_cold) | met on the schematic; the extracted core is not drawn yet |
| dnl_stretch | at most 0.5 LSB | as above | missed at ss_cold and ss_hot (stretch, gates nothing) |
| settling: six full-quadrant steps | at most 3.3 ns | 2.396 (tt), 3.056 (ss_cold), 3.011 (ss_hot), 1.949 (ff_cold) | met |
| startup: supply ramp to the commanded phase | at most 100 ns | 45.7 (tt), 42.4 (ss_cold), 45.8 (ss_hot), 41.0 ns (ff_cold) | met |
| quadrature: 16 samples at tt, chosen trim | at most 1 degree | 8.2 to 79.5 degrees in 13 samples; 3 samples lose the carrier at code 64 | not met, listed |
| power at tt | at most 8 mW | 7.09 mW | met |
| inl, agreement, logic bench, reset test, flow, core_dnl | | not built yet | listed in `signoff/pending` |

The planted fault (summing-node MIM drawn ten times too wide) was caught: the
faulty settling runs read 8 ns (the whole hold, carrier lost) at tt, ss_cold
and ss_hot and 2.75 ns at ff_cold. The whole sign-off run took 241.7
core-minutes, over the 200 that the project aims at (`doc/simulation_rate.rst`).

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (the kit, ngspice,
xschem, Icarus, Verilator and `signoff` are part of the machine image; Python packages come
from `requirements.txt`):

```
make demo     # whole chain at typical, all 128 codes, and a plot of phase against code
make check    # tests, then signoff run on each configuration in signoff/ (CI calls this)
make blocks   # block testbenches at the four corners, into the block figures (not in CI)
make crossed  # block testbenches at the crossed corners, into doc/crossed_corners.rst (not in CI)
```

`signoff` is a tool that this project needs and does not contain. It judges the
benches, logic and layouts against the locked limits in `signoff/ingrot.limits.toml`.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is listed in `signoff/pending`, which `make check`
prints. While working, `signoff sim signoff/ingrot.toml BENCH --corner tt` runs
one bench at one corner.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics of the five blocks, the generators of three of them and MOS symbols |
| `layout/` | drawing script of the interpolator core, its picture, and the extraction's configuration and reduction |
| `netlist/` | `ingrot_top.spice`, the analog top level |
| `rtl/` | `ingrot_ctrl.sv`, decoder and retiming register |
| `benches/` | transistor testbenches, their stimulus and measurement scripts |
| `benches/blocks/` | block testbenches, run by `scripts/blocksim.py` |
| `signoff/` | sign-off configuration, locked limits copy and the pending list |
| `scripts/` | block-bench runner, block checks, integration accuracy, plots and core-minutes |
| `tests/` | unit tests of the measurements, logic and stimulus |
| `doc/` | design review, simulation rate, block checks and figures, layout, crossed corners and failure notes |
