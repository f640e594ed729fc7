# ingrot

ingrot is a phase-modulator IP for the phase path of a polar transmitter on
IHP SG13G2. It takes a 5 GHz differential clock and a 7-bit phase code and
delivers a constant-envelope 2.5 GHz CMOS carrier whose phase is the code
times 2.8125 degrees. A CML divide-by-2 makes quadrature phases, two crossing
switches pick the quadrant, and a current-steering interpolator with 64 unit
tails, shared between its I and Q pairs and steered by an arctangent-corrected
thermometer table, sets the phase within the quadrant. A limiting buffer turns
the filtered sum into a rail-to-rail edge.

```
 clk_p/n ─► DIV2 ──I──► SEL_I ──±I──► pair A ┐                                 ┌─► limiting ─► out
 5 GHz    (trim[2:0])                         ├─ loads ─ sum ─► linear stages ─┘   stages    (50 fF)
           └──Q──► SEL_Q ──±Q──► pair B ┘        (three poles before the first limiting stage)
                     ▲                ▲ 64 unit tails, each steered to A or B
 code[6:0] ─► decoder ─► retiming register (upd_clk 250 MHz) ─► sign_i, sign_q, therm[63:0]
 ibias ─► BIAS ─► divider, unit and buffer tails
```

## Results

The whole chain runs on transistors with the logic in the loop, but it does
not meet its rows yet. The table below is the specification table that
`signoff run signoff/ingrot.toml` wrote (`build/signoff/ingrot/spec/table.md`)
in the run of `.ci/run` on commit 1d9d833, 2026-12-20, on the schematics with
estimated wire loads. Every unmet row is listed with its reason in
`signoff/pending`, and the design failures behind them are described in
`doc/failures/`.

SPEC_TABLE

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (the kit, ngspice,
xschem, Icarus and `signoff` are part of the machine image; Python packages come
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
