#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# accuracy.py : integration method, step and run length against references
# ---------------------------------------------------------------------------
"""Runs the whole IP at one corner with candidate integration settings and
compares each with a gear run at a 2 ps maximum step: a held code (as the dnl
and quadrature benches run it) and the first slots of chain segment 0 with the
logic in the loop. Also compares a held-code run of the dnl bench's length with an 8 ns one.
Prints each run's wall time, rate and largest phase difference in LSB."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import blocksim  # noqa: E402
import command  # noqa: E402
import phase  # noqa: E402
import post  # noqa: E402
import timing  # noqa: E402

CELLS = ["ingrot_bias", "ingrot_div2", "ingrot_sel", "ingrot_interp", "ingrot_buf"]
CANDIDATES = [("trap", "4p"), ("trap", "6p")]
REFERENCE_RELTOL = "1e-4"
BENCH_RELTOL = "1e-3"
HELD_CODE = 16
HELD_STOP = f"{timing.HELD_STOP * 1e9:g}n"
CHAIN_SLOTS = 6


def cells():
    return "\n".join(f".include $ROOT/build/xschem/{cell}.sub" for cell in CELLS)


def held_deck(method, step, stop, reltol=BENCH_RELTOL):
    return f"""accuracy of a held code
{cells()}
.param code={HELD_CODE} trim=4
.include $ROOT/benches/ingrot_ip.inc
.include $ROOT/benches/stimulus/code_table.inc
.param units={{code_units(code)}} sign_i_level={{code_sign_i(code)}} sign_q_level={{code_sign_q(code)}}
.include $ROOT/benches/stimulus/static_lines.inc
.include $ROOT/benches/divider_state.inc
vvdd vdd 0 {{vdd}}
vtrim0 trim0 0 {{vdd*bit(trim,0)}}
vtrim1 trim1 0 {{vdd*bit(trim,1)}}
vtrim2 trim2 0 {{vdd*bit(trim,2)}}
.option method={method} reltol={reltol}
.save v(out) v(xdut.qp) v(xdut.qn)
.tran 2p {stop} 0 {step}
.control
set wr_singlescale
set wr_vecnames
run
wrdata held.txt v(out) v(xdut.qp) v(xdut.qn)
quit
.endc
"""


def chain_stop():
    return timing.edge(timing.FIRST_SAMPLE + 2 + CHAIN_SLOTS - 1, timing.CHAIN_PERIOD) + 0.05e-9


def chain_deck(method, step, trtol=7, reltol=BENCH_RELTOL):
    return f"""accuracy of the first chain slots
{cells()}
.param segment=0 trim=4
.include $ROOT/benches/ingrot_ip.inc
.include $ROOT/benches/ingrot_logic.inc
.include $ROOT/benches/stimulus/chain_codes.inc
.include $ROOT/benches/divider_state.inc
vvdd vdd 0 {{vdd}}
vtrim0 trim0 0 {{vdd*bit(trim,0)}}
vtrim1 trim1 0 {{vdd*bit(trim,1)}}
vtrim2 trim2 0 {{vdd*bit(trim,2)}}
.option method={method} reltol={reltol}
.save v(out) v(xdut.qp) v(xdut.qn) v(sign_i) v(sign_q) v(units_b) v(units_a)
.tran 2p {chain_stop() * 1e9:.4f}n 0 {step}
.control
set wr_singlescale
set wr_vecnames
{"" if trtol is None else f"set xtrtol={trtol}"}
run
wrdata chain.txt v(out) v(xdut.qp) v(xdut.qn) v(sign_i) v(sign_q) v(units_b) v(units_a)
quit
.endc
"""


def simulate(name, text, corner):
    deck = ROOT / "build" / "accuracy" / f"{name}.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(text)
    # includes are written out, so that $ROOT inside them is resolved too
    deck.write_text(command.inlined(deck))
    start = time.time()
    code, log, folder = blocksim.run(deck, corner)
    if code != 0:
        raise SystemExit(f"{name}: ngspice failed, see {folder / 'run.log'}")
    return folder, time.time() - start


def held_phase(folder, vdd):
    return post.held_rising(phase.read_wrdata(folder / "held.txt", [post.OUT, post.Q_P, post.Q_N]), vdd)


def chain_phases(folder, vdd):
    wave = phase.read_wrdata(folder / "chain.txt", [post.OUT, post.Q_P, post.Q_N, *post.LINES])
    post.divider_state(wave)
    ends = [timing.edge(timing.FIRST_SAMPLE + 2 + slot, timing.CHAIN_PERIOD) for slot in range(CHAIN_SLOTS)]
    post.logic_acted(wave, vdd, [(end - 0.1e-9, timing.chain_code(slot)) for slot, end in enumerate(ends)])
    edges = post.rising(wave, vdd)
    return np.array([phase.edge_phase(phase.last_edge(edges, end)) for end in ends])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    vdd = blocksim.corners()[args.corner]["vdd"]
    runs = {"held_gear_2p_8n": held_deck("gear", "2p", "8n", REFERENCE_RELTOL),
            "held_gear_2p": held_deck("gear", "2p", HELD_STOP, REFERENCE_RELTOL),
            "chain_gear_2p": chain_deck("gear", "2p", None, REFERENCE_RELTOL)}
    for method, step in CANDIDATES:
        runs[f"held_{method}_{step}"] = held_deck(method, step, HELD_STOP)
        runs[f"held_{method}_{step}_8n"] = held_deck(method, step, "8n")
        runs[f"chain_{method}_{step}"] = chain_deck(method, step)
    with ThreadPoolExecutor(max_workers=3) as pool:
        done = dict(zip(runs, pool.map(lambda item: simulate(item[0], item[1], args.corner), runs.items())))
    print(f"{'run':24s} {'wall s':>8s} {'s/ns':>6s} {'diff LSB':>9s}")
    reference = held_phase(done["held_gear_2p"][0], vdd)
    reference_chain = chain_phases(done["chain_gear_2p"][0], vdd)
    for name, (folder, wall) in done.items():
        if name.startswith("held"):
            simulated = 8.0 if name.endswith("8n") else float(HELD_STOP[:-1])
            against = held_phase(done["held_gear_2p_8n"][0], vdd) if name.endswith("8n") else reference
            diff = abs(phase.wrap(held_phase(folder, vdd) - against)) / phase.LSB_DEG
        else:
            simulated = chain_stop() * 1e9
            diff = np.max(np.abs(phase.wrap(chain_phases(folder, vdd) - reference_chain))) / phase.LSB_DEG
        print(f"{name:24s} {wall:8.1f} {wall / simulated:6.2f} {diff:9.4f}")
    for method, step in CANDIDATES:
        three = held_phase(done[f"held_{method}_{step}"][0], vdd)
        eight = held_phase(done[f"held_{method}_{step}_8n"][0], vdd)
        print(f"{HELD_STOP}s against 8 ns, {method} {step}: {abs(phase.wrap(three - eight)) / phase.LSB_DEG:.4f} LSB")


if __name__ == "__main__":
    main()
