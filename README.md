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

## Operating conditions

The figures hold for a 5 GHz sine of 0.25 V amplitude on each clock pin, common
mode vdd - 0.25 V, through 100 ohm per side (the clock is AC-coupled inside the
divider), and for 20 uA into `ibias` from vdd. The trim step scales inversely
with the clock amplitude.

## Results

The whole chain runs on transistors with the logic in the loop. The
interpolator core is drawn (`layout/ingrot_interp.py`), passes the kit's DRC
and LVS, and runs in every bench as its extraction, reduced to one instance
per device; the divider, selector, buffer and bias run as schematics with
estimated wire loads. The table below gives what the run of `.ci/run` on a
clean clone of commit 923c396 (2026-12-22, started at 05:58, 31 minutes on
eight cores) measured. Its verdicts were SIGNOFF OPEN for the whole IP, with
every unmet row listed in `signoff/pending`, and SIGNOFF PASS for the drawn
core's own configuration. The datasheet (`doc/datasheet.rst`) gives the same
figures with the pins, operating conditions and curves. The design failures
met on the way are described in `doc/failures/`.

| Row | Limit | Figure (run of 923c396; core extracted, rest schematic) | Status |
|---|---|---|---|
| function_tt: phase error, 128 codes, tt | at most 1.5 LSB | 0.803, 0.721, 0.809 and 0.753 LSB in segments 0 to 3 | met |
| function: phase error, 128 codes | at most 1.5 LSB | worst segment 0.809 LSB at tt, 0.776 at ss_cold, 1.038 at ss_hot, 0.800 at ff_cold | met |
| swing: output swing into 50 fF | at least 80 % | 105.6 to 110.1 % | met |
| dnl: one quadrant, 33 held codes | at most 0.8 LSB | 0.514 (tt), 0.519 (ss_cold), 0.582 (ss_hot), 0.522 (ff_cold) | met |
| inl: 128 codes after trim, from the model | at most 1.5 LSB | 0.610 (tt), 0.681 (ss_cold), 0.807 (ss_hot), 0.632 (ff_cold) | met (model) |
| settling: six full-quadrant steps | at most 3.3 ns | 2.653 (tt), 3.278 (ss_cold), 3.269 (ss_hot), 2.169 (ff_cold), with the logic's clock-to-output, clock tree included, at 0.9 ns | met |
| startup: supply ramp to the commanded phase | at most 100 ns | 47.7 (tt), 46.8 (ss_cold), 49.8 (ss_hot), 43.0 ns (ff_cold) | met |
| quadrature: 16 samples at tt, chosen trim | at most 1 degree | 9.0 to 87.9 degrees in 14 samples; 2 samples lose the carrier | missed, listed |
| power at tt | at most 8 mW | 7.21 mW | met |
| agreement: model against transistors, codes 0 to 32 in steps of 4 | at most 1 degree | 0.233 (tt), 0.445 (ss_cold), 0.444 (ss_hot), 0.248 (ff_cold) | met (model) |
| logic_bench: outputs that differ from the model's table | none | 0 | met (RTL) |
| logic_reset: outputs unknown after reset | none | 0 | met (RTL) |
| flow_violations: routing, DRC and antenna | none | 0 | met (routed logic) |
| flow_slack: worst setup or hold, slow and fast corners, 5 % derate | at least 0 ns | 0.047 ns | met (routed logic) |
| trim_step: carrier's mean trim step, codes 0 and 32 at trim 0 to 7 | 0.4 to 0.6 degree | 0.502 (tt), 0.533 (ss_cold), 0.542 (ss_hot), 0.529 (ff_cold) | met |
| trim_monotonic: trim steps that do not move the carrier forward | none | none at any corner | met |
| core_dnl: drawn core alone, summing node | at most 0.8 LSB | 0.507 (tt), 0.550 (ss_cold), 0.617 (ss_hot), 0.542 (ff_cold) | met (extracted layout) |
| dnl_stretch | at most 0.5 LSB | the dnl figures | missed, stretch row |
| jitter: integrated additive jitter, estimate | at most 150 fs | not built | listed, stretch row |

The trim rows are the project's own: the specification gives the divider's
trim a step of 0.5 degree and a range of +-1.75 degrees, read here in the
carrier's fundamental, where the range is +-1.76 to +-1.90 degrees.

The dnl and function rows read the phase of the output's fundamental at 2.5
GHz over whole carrier periods, against the 5 GHz source, and print the duty
and the rising-edge phase beside it; settling and start-up follow the carrier
edge by edge, and the quadrature bench still reads the last rising edge of
each run. At the slow corners the output's duty moves with the code: over the
dnl bench's quadrant 50.6 to 54.9 % at ss_cold and 50.2 to 54.5 % at ss_hot
(46.4 to 47.5 % at tt and ff_cold), and up to 55.3 % in the chain at ss_cold,
just over the plan's 50 +- 5 % (listed as `buffer_duty`). That moves the
rising and falling edges apart and leaves the fundamental in place; read from
the rising edges, the same runs give a DNL of 2.521 LSB at ss_cold and 2.057
LSB at ss_hot, and a phase error of up to 1.947 LSB (failure note "Slow-corner
duty change read as phase on the drawn core").

The inl and agreement rows come from the phase model (`model/`, "ingrot phase
model", section 4), which the model bench fits at each corner to eleven held
runs of the whole IP and compares with its own transistor run of codes 0 to
32 in steps of 4. The settling times include a clock-to-output of 0.9 ns,
which the routed logic meets with 0.047 ns to spare at its slow corner; the
margin of settling at the slow corners is therefore only 22 to 31 ps
(failure note "Logic's clock-to-output misses tco when slow").

The quadrature row fails because the buffer amplifies a code-dependent DC at
the summing node; a buffer without DC gain brought it to 0.19 to 1.29 degrees
but broke the held and settling rows at the slow corners, so it was not kept.
The four planted faults were all caught: two in circuits (the buffer's line
mirror drawn ten times too long, caught by settling, and both crossed
switches of the I selector drawn 1.5 um wide, caught by the model's INL), one
in the layout (one unit tail drawn 3.6 um wide) and one in the logic (one
table entry off by one, caught by the logic bench). The whole sign-off run
took 164.6 core-minutes, with its longest run 5.1 minutes (dnl). That is
under the aim of 200, but the same benches took twice as long in earlier
runs, so the run table stays listed ("ingrot simulation rate", section 3).

The crossed corners that the specification's ranges allow (slow and cold at
high supply, fast and hot at low supply, and resistors and capacitors at the
opposite corner to the transistors) were run outside CI with each block's
shortest testbench and three held codes of the whole IP, on the drawn core
("ingrot crossed corners"). Every block kept working, and the rows of the
specification that those benches measure (output swing, settling within
1 LSB by 3.3 ns, start-up by 100 ns) held; the chain was not run there. The plan's targets that they missed are
listed in `signoff/pending`: the divider's latch swing, the interpolator's
tail headroom and the output duty at the low-resistance corners, and the
unit-tail line's settling at ff_hot_1v08.

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (the kit, ngspice,
xschem, KLayout, Magic, netgen, Icarus, Verilator and `signoff` are part of the machine image; Python packages come
from `requirements.txt`):

```
make demo     # whole chain at typical, all 128 codes, and a plot of phase against code
make check    # tests, then signoff run on each configuration in signoff/ (CI calls this)
make blocks   # block testbenches at the four corners, into the block figures (not in CI)
make crossed  # block testbenches at the crossed corners, into "ingrot crossed corners" (not in CI)
make flow     # the logic's stock OpenROAD flow, into build/flow (CI runs it as the flow bench)
make datasheet  # dnl and settling at typical, into the datasheet's curves (not in CI)
python3 -m model.ideal --weights linear  # the phase model's ideal mode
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
| `flow/` | the logic's stock OpenROAD flow script, its configuration and constraints |
| `model/` | the phase model: decoder table, ideal mode, and the model from block runs |
| `benches/` | transistor testbenches, their stimulus and measurement scripts, and the model, logic and flow benches |
| `benches/blocks/` | block testbenches, run by `scripts/blocksim.py` |
| `signoff/` | sign-off configuration, locked limits copy and the pending list |
| `scripts/` | block-bench runner, block checks, integration accuracy, plots and core-minutes |
| `tests/` | unit tests of the measurements, logic and stimulus |
| `doc/` | datasheet, design review, phase model, simulation rate, block checks and figures, layout, crossed corners and failure notes |
