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

The whole chain runs on transistors with the logic in the loop, but it does
not meet its rows yet. The table below gives what the run of `.ci/run` on a clean clone of
commit 1d9d833 (2026-12-20) measured, on the schematics with estimated wire
loads, read from its run folders. The power figure comes from
`signoff sim signoff/ingrot.toml power --corner tt` on the same sources. Every unmet row is listed with its reason in
`signoff/pending`, and the design failures behind them are described in
`doc/failures/`.

| Row | Limit | Figure | Status |
|---|---|---|---|
| function_tt: phase error, 128 codes, tt | at most 1.5 LSB | no figure: every segment loses carrier edges after a code step | not met |
| function: phase error, 128 codes | at most 1.5 LSB | 2.85, 2.86 and 3.11 LSB in three segments at ff_cold; the fourth loses edges; at ss_cold and ss_hot the divider does not divide | not met |
| swing: output swing into 50 fF | at least 80 % | 102.7 % in the three ff_cold segments that keep their edges | not met at tt, ss_cold, ss_hot |
| dnl, settling, startup | 0.8 LSB, 3.3 ns, 100 ns | see `signoff/pending`; the divider fails its state check at ss_cold and ss_hot | not met |
| quadrature: 16 samples at tt | at most 1 degree | trimmed 97.9 to 101.1 degrees in three samples; the other thirteen gave no figure | not met |
| power at tt | at most 8 mW | 4.43 mW | met |
| inl, agreement, logic bench, reset test, flow | | not built yet | listed in `signoff/pending` |

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (the kit, ngspice,
xschem, Icarus, Verilator and `signoff` are part of the machine image; Python packages come
from `requirements.txt`):

```
make demo     # whole chain at typical, all 128 codes, and a plot of phase against code
make check    # tests, then signoff run on each configuration in signoff/ (CI calls this)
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
| `xschem/` | leaf schematics of the five blocks, their generators and MOS symbols |
| `netlist/` | `ingrot_top.spice`, the analog top level |
| `rtl/` | `ingrot_ctrl.sv`, decoder and retiming register |
| `benches/` | transistor testbenches, their stimulus and measurement scripts |
| `benches/blocks/` | block testbenches, run by `scripts/blocksim.py` |
| `signoff/` | sign-off configuration, locked limits copy and the pending list |
| `tests/` | unit tests of the measurements, logic and stimulus |
| `doc/` | design review, simulation rate, block checks and failure notes |
