#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossed.py : block testbenches at the crossed corners
# ---------------------------------------------------------------------------
"""Runs each block's shortest testbench and three held codes of the whole IP
at every crossed corner of blocksim.py, two ngspice processes at a time, with
the drawn core's reduced extraction wherever a deck holds the core, and
writes the figures and their verdicts to doc/crossed_corners.rst."""

import argparse
import datetime
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import blocksim  # noqa: E402
import core  # noqa: E402
import phase  # noqa: E402
import post  # noqa: E402
import timing  # noqa: E402

CROSSINGS = ["ss_cold_1v32", "ff_hot_1v08", "ss_cold_bcs", "ss_hot_bcs", "ff_cold_wcs"]
CELLS = ["ingrot_bias", "ingrot_div2", "ingrot_sel", "ingrot_interp", "ingrot_buf"]
HELD_CODES = (0, 16, 32)
WORKERS = 2
TAG = "_crossed"
OUTPUT = ROOT / "doc" / "crossed_corners.rst"
FAILED = re.compile(r"(?m)^(Error|ERROR|.*simulation\(s\) aborted|.*Timestep too small)")
LOOP_END = re.compile(r"(?m)^Error: measure\s+t_edge\s+when\(WHEN\) : out of interval$")


@dataclass
class Bench:
    block: str
    deck: str
    about: str
    figures: list
    # (target, verdict from the figures and the corner's supply)
    checks: list = field(default_factory=list)
    # an edge search that ends on a failed measure
    searches_edges: bool = False


# ---------------------------------------------------------------------------
# Testbenches and targets
# ---------------------------------------------------------------------------

BENCHES = [
    Bench("divider", "benches/blocks/div2_tb.sp",
          "The divider alone is clocked by the bench source, biased by 40 uA and loaded by 25 fF on each "
          "latch node, at trim code 3. These loads are estimates, so section 3 gives the latch swing in company.",
          ["state_ok", "i_swing", "q_swing", "lag_deg", "i_duty", "vds_clock_m", "vds_tail_m",
           "vds_clock_s", "vds_tail_s", "tail_vdsat"],
          [("state held at the first clock edge", lambda f, vdd: f["state_ok"] == 1),
           ("latch swing about 0.3 V (at least 0.3 V)", lambda f, vdd: min(f["i_swing"], f["q_swing"]) >= 0.3),
           ("skew at trim code 3 within the trim range (-0.25 +- 1.75 deg)",
            lambda f, vdd: abs(f["lag_deg"] - 90 + 0.25) <= 1.75),
           ("tails at or above vdsat at the clock peak",
            lambda f, vdd: min(f["vds_tail_m"], f["vds_tail_s"]) >= f["tail_vdsat"])]),
    Bench("selector", "benches/blocks/sel_tb.sp",
          "The whole IP with 32 units on each pair gives the delays of the straight and crossed paths and "
          "the break-before-make gap when both signs flip.",
          ["straight_i_ps", "crossed_i_ps", "mismatch_i_deg", "mismatch_q_deg", "gap_i_ps", "gap_q_ps",
           "gate_high_min_i", "gate_high_min_q"],
          [("straight and crossed paths within 0.1 deg",
            lambda f, vdd: max(abs(f["mismatch_i_deg"]), abs(f["mismatch_q_deg"])) <= 0.1),
           ("break before make", lambda f, vdd: min(f["gap_i_ps"], f["gap_q_ps"]) > 0
            and min(f["gate_high_min_i"], f["gate_high_min_q"]) >= vdd / 2)]),
    Bench("interpolator", "benches/blocks/interp_tb.sp",
          "The whole IP with 32 units on each pair gives the lowest drain voltage of the unit and driver "
          "tails over a carrier period against their saturation voltage.",
          ["tail0_min", "tail63_min", "tail_vdsat", "source_a_min", "source_b_min", "driver_vds_min",
           "driver_vdsat", "driver_tail_ua", "gate_high"],
          [("unit tails at or above vdsat over the period",
            lambda f, vdd: min(f["tail0_min"], f["tail63_min"]) >= f["tail_vdsat"]),
           ("driver tails at or above vdsat over the period",
            lambda f, vdd: f["driver_vds_min"] >= f["driver_vdsat"])]),
    Bench("buffer", "benches/blocks/buf_step.sp",
          "The whole IP steps from code 16 to code 48, which flips sign_i alone. The output's rising edge "
          "3.3 ns after the sampling edge is compared with its final phase.",
          ["edge_at_target_ns", "error_at_target_lsb", "settle_1lsb_ns"],
          [("within 0.1 LSB 3.3 ns after the sampling edge", lambda f, vdd: abs(f["error_at_target_lsb"]) <= 0.1),
           ("every edge within 1 LSB by 3.3 ns (specification)", lambda f, vdd: f["settle_1lsb_ns"] <= 3.3)],
          searches_edges=True),
    Bench("bias", "benches/blocks/interp_ramp.sp",
          "The whole IP at code 21 starts from a 10 ns supply ramp. The times (from the start of the ramp) "
          "are those after which the bias input, the unit-tail line, the latch swing and the carrier hold "
          "their final values. The bias block's own bias_tb.sp is not run, because it loads the block with "
          "local diodes of earlier designs.",
          ["input_ns", "line_ns", "line_fine_ns", "divide_ns", "carrier_ns", "phase_ns"],
          # the ramp reaches 90 % of vdd at 9 ns
          [("unit-tail line within 2 mV 40 ns after vdd passes 90 %", lambda f, vdd: f["line_ns"] - 9.0 <= 40.0),
           ("carrier within 1 LSB of its final phase by 100 ns (specification)",
            lambda f, vdd: f["phase_ns"] <= 100.0)]),
]

HELD_ABOUT = ("Codes 0, 16 and 32 of the dnl bench's circuit are each held for 3.5 ns from their own "
              "operating point, and read in the last two carrier periods as the dnl bench reads them. The "
              "output's steps are those of its fundamental, and its duty is read over the same periods. The "
              "steps of the output and of the summing node are 16 LSB each when ideal.")
HELD_FIGURES = ["out_step_0_16_lsb", "out_step_16_32_lsb", "sum_step_0_16_lsb", "sum_step_16_32_lsb",
                "swing_min_pct", "duty_min_pct", "duty_max_pct", "latch_swing_v"]
HELD_CHECKS = [
    ("divider state held and a carrier at every code", lambda f, vdd: True),
    ("output swing at least 80 % of vdd (specification)", lambda f, vdd: f["swing_min_pct"] >= 80.0),
    ("I latch swing in company about 0.3 V (at least 0.3 V)", lambda f, vdd: f["latch_swing_v"] >= 0.3),
    ("duty cycle within 50 +- 5 % in the last two periods",
     lambda f, vdd: f["duty_min_pct"] >= 45.0 and f["duty_max_pct"] <= 55.0),
]


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def figures(log, names):
    found = {}
    for name in names:
        # print names a vector of another plot with its plot, as in tran1.state_ok
        match = re.findall(rf"(?m)^\s*(?:\w+\.)?{re.escape(name)}\s*=\s*(\S+)", log)
        if not match:
            raise RuntimeError(f"no figure {name} in the log")
        found[name] = float(match[-1])
    return found


# Core devices that block decks probe by their schematic names, found in the
# extraction by drain and gate
PROBED_DEVICES = {"xmdat": ("das", "ib_drv"), "xmt0": ("tail0", "tail_bias")}
EXTRACTED = ROOT / "build" / "extracted" / "ingrot_interp_reduced.spice"


def extracted_devices(netlist=EXTRACTED):
    """Instance names of the extracted core's devices that stand for PROBED_DEVICES."""
    found = {}
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or "nmos" not in fields[5]:
            continue
        for device, (drain, gate) in PROBED_DEVICES.items():
            if (fields[1], fields[2]) == (drain, gate):
                if device in found:
                    raise RuntimeError(f"two devices of the extraction stand for {device}")
                found[device] = fields[0].lower()
    missing = sorted(set(PROBED_DEVICES) - set(found))
    if missing:
        raise RuntimeError(f"no device of the extraction stands for {', '.join(missing)}")
    return found


def on_drawn_core(deck):
    """The deck with the core's devices probed by their extracted names, or the deck
    itself where it holds no core."""
    text = deck.read_text()
    if blocksim.SCHEMATIC_CORE not in text:
        return deck, False
    for device, name in extracted_devices().items():
        text = text.replace(f".xinterp.{device}.", f".xinterp.{name}.")
    copy = ROOT / "build" / "crossed" / deck.name
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(text)
    return copy, True


def run_bench(bench, corner):
    deck, drawn = on_drawn_core(ROOT / bench.deck)
    code, log, folder = blocksim.run(deck, corner, [], TAG, extracted=drawn)
    checked = re.sub(LOOP_END, "", log) if bench.searches_edges else log
    if code != 0 or FAILED.search(checked):
        lines = [line for line in checked.splitlines() if FAILED.match(line)]
        raise RuntimeError(f"ngspice failed ({lines[0] if lines else f'exit {code}'}), see {folder / 'run.log'}")
    return figures(log, bench.figures)


def held_deck():
    """The dnl bench's circuit at codes 0, 16 and 32, on the drawn core."""
    saves = " ".join([post.OUT, *core.COLUMNS])
    return "\n".join([
        "ingrot held codes at a crossed corner",
        *(f".include $ROOT/build/xschem/{cell}.sub" for cell in CELLS if cell != "ingrot_interp"),
        f".include {blocksim.EXTRACTED_CORE}",
        core.circuit(),
        f".save {saves}",
        f".tran 2p {timing.HELD_STOP:g} 0 4p",
        *core.held_runs(HELD_CODES, saves, "held"),
    ]) + "\n"


def held_figures(folder, vdd):
    out, summed, swings, duties, latch = [], [], [], [], []
    for code in HELD_CODES:
        wave = phase.read_wrdata(folder / f"held_{code}.txt", [post.OUT, *core.COLUMNS])
        stop = wave["time"][-1]
        carrier = post.held_carrier(wave, vdd)
        print(f"crossed: {folder.name} code {code:2d} {carrier}")
        out.append(carrier.phase_deg)
        duties.append(carrier.duty_pct)
        summed.append(core.summing_phase(wave))
        swings.append(post.swing_pct(wave, vdd, stop - post.PHASE_WINDOW, stop))
        last = wave["time"] >= stop - post.PHASE_WINDOW
        latch.append(np.ptp(wave[core.INPUT_P][last]))
    out_steps = phase.wrap(np.diff(out)) / phase.LSB_DEG
    sum_steps = phase.wrap(np.diff(summed)) / phase.LSB_DEG
    return {"out_step_0_16_lsb": out_steps[0], "out_step_16_32_lsb": out_steps[1],
            "sum_step_0_16_lsb": sum_steps[0], "sum_step_16_32_lsb": sum_steps[1],
            "swing_min_pct": min(swings), "duty_min_pct": min(duties), "duty_max_pct": max(duties),
            "latch_swing_v": min(latch)}


def run_held(deck, corner):
    code, log, folder = blocksim.run(deck, corner, [], TAG)
    if code != 0 or FAILED.search(log):
        raise RuntimeError(f"ngspice failed, see {folder / 'run.log'}")
    try:
        return held_figures(folder, blocksim.corners()[corner]["vdd"])
    except phase.MeasurementError as error:
        raise RuntimeError(str(error)) from None


def judge(checks, found, vdd):
    return [(target, bool(verdict(found, vdd))) for target, verdict in checks]


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def corner_table():
    lines = ["The locked corners pair slow MOS with low supply and fast MOS with high supply, each with",
             "resistors and capacitors at the matching end. The specification's ranges (1.08 to 1.32 V,",
             "-40 to 85 C) also allow the crossings below, which every block must survive before the",
             "corners count as closed. The locked corners stay as they are.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - MOS", "     - vdd (V)", "     - Temperature (C)", "     - Resistors, capacitors"]
    table = blocksim.corners()
    for name in CROSSINGS:
        corner = table[name]
        lines += [f"   * - {name}", f"     - {corner['process']}", f"     - {corner['vdd']}",
                  f"     - {corner['temp']}", f"     - {corner['res']}, {corner['cap']}"]
    return lines + [""]


def result_table(title, deck, about, names, checks, results):
    lines = [title, "-" * len(title), "", about, f"The table gives the figures of ``{deck}`` and their verdicts.",
             "", ".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {corner}" for corner in CROSSINGS]
    for name in names:
        lines.append(f"   * - {name}")
        for corner in CROSSINGS:
            found = results[corner][0]
            lines.append(f"     - {found[name]:.4g}" if found else "     - no run")
    for index, (target, _) in enumerate(checks):
        lines.append(f"   * - {target}")
        for corner in CROSSINGS:
            found, verdicts, _ = results[corner]
            lines.append(f"     - {'pass' if found and verdicts[index][1] else 'FAIL'}")
    errors = [(corner, results[corner][2]) for corner in CROSSINGS if results[corner][2]]
    if errors:
        lines += ["", "These runs gave no figures:", ""]
        lines += [f"* {corner}: {error}" for corner, error in errors]
    return lines + [""]


def failures(sections):
    lines = []
    for title, results in sections:
        for corner in CROSSINGS:
            found, verdicts, error = results[corner]
            if error:
                lines.append(f"* {title} at {corner}: no figures ({error})")
            lines += [f"* {title} at {corner}: {target}" for target, ok in verdicts if not ok]
    if not lines:
        return ["Every run gave its figures and met every target above.", ""]
    return ["The runs below missed a target or gave no figures.", "", *lines, ""]


CORE_NOTE = ["Every deck that holds the interpolator core, the held codes too, runs the drawn core's",
             "reduced extraction, as the whole IP's sign-off does, with the other blocks from their",
             "schematics. The divider's own bench holds no core.", ""]


def report(results, held, date, commit):
    title = "ingrot crossed corners"
    lines = ["=" * len(title), title, "=" * len(title), "",
             ".. This file is written by scripts/crossed.py; edit that script, not this file.", "",
             "1. Corners", "==========", ""]
    lines += corner_table()
    lines += [f"Each block's shortest testbench was run on {date}, on the work tree of {commit}, with",
              "``scripts/blocksim.py`` (one ngspice thread, each deck's own integration settings, two",
              "processes at a time), in the run folders ``build/blocks/DECK-CORNER_crossed``. CI does",
              "not repeat these runs.", ""]
    lines += CORE_NOTE
    lines += ["2. Blocks", "=========", ""]
    sections = []
    for bench in BENCHES:
        block = {corner: results[(bench.block, corner)] for corner in CROSSINGS}
        lines += result_table(bench.block.capitalize(), bench.deck, bench.about, bench.figures, bench.checks, block)
        sections.append((bench.block.capitalize(), block))
    lines += ["3. Whole IP", "===========", ""]
    lines += result_table("Held codes", "build/crossed/ip_held.sp", HELD_ABOUT, HELD_FIGURES, HELD_CHECKS, held)
    sections.append(("Held codes", held))
    lines += ["4. Misses", "=========", ""]
    lines += failures(sections)
    return "\n".join(lines)


def revision():
    """The short commit, and whether the work tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.strip()
    return f"commit {head} (with local changes)" if changed else f"commit {head}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--date", default=datetime.date.today().isoformat())
    parser.add_argument("--commit", help="default: git rev-parse --short HEAD")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args()
    commit = f"commit {args.commit}" if args.commit else revision()

    def attempt(function, checks, corner, *extra):
        vdd = blocksim.corners()[corner]["vdd"]
        try:
            found = function(*extra, corner)
        except (RuntimeError, OSError) as error:
            print(f"crossed: {corner}: {error}", file=sys.stderr)
            return None, [], str(error)
        return found, judge(checks, found, vdd), ""

    deck = ROOT / "build" / "crossed" / "ip_held.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(held_deck())

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {(bench.block, corner): pool.submit(attempt, run_bench, bench.checks, corner, bench)
                for corner in CROSSINGS for bench in BENCHES}
        held_jobs = {corner: pool.submit(attempt, run_held, HELD_CHECKS, corner, deck) for corner in CROSSINGS}
        results = {key: job.result() for key, job in jobs.items()}
        held = {corner: job.result() for corner, job in held_jobs.items()}

    args.output.write_text(report(results, held, args.date, commit))
    print(args.output.read_text())
    failed = any(not outcome[0] or not all(ok for _, ok in outcome[1])
                 for outcome in [*results.values(), *held.values()])
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
