#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# block_checks.py : block testbench runs behind the design-review checks
# ---------------------------------------------------------------------------
"""Runs the block testbenches that the design-review findings call for and
writes their figures as reStructuredText tables to doc/block_figures.rst.
With --logs it reads the log of each run that is newer than every netlist,
and runs the others.
Every run must print every figure that its table asks for, or the script
fails."""

import datetime
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocksim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "block_figures.rst"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
COUNTS = [0, 16, 32, 48, 64]
TRIM_FIGURES = ["step_deg", "step_min_deg", "step_max_deg", "range_deg", "untrimmed_deg", "reversals"]

# (title, deck, figures, runs as (corner, tag, parameters))
CHECKS = [
    ("Pair law, pair gates and harmonics",
     "benches/blocks/interp_chk.sp",
     ["sum_phase_deg", "law_deg", "sum_third_pct", "limiter_third_pct", "pair_a_ratio", "pair_b_ratio",
      "gate_swing_v", "rise_ps", "fall_ps"],
     [(corner, f"_count{count}", [f"count={count}"]) for corner in CORNERS for count in COUNTS]),
    ("Unit-tail line and carrier after a supply ramp",
     "benches/blocks/interp_ramp.sp",
     ["line_ns", "line_fine_ns", "divide_ns", "phase_ns"],
     [(corner, "", []) for corner in CORNERS]),
    ("Operating points of the divider stack at ss_cold",
     "benches/blocks/div2_tb.sp",
     ["vds_clock_m", "vds_tail_m", "vds_clock_s", "vds_tail_s", "tail_overdrive", "tail_vdsat"],
     [("ss_cold", "", [])]),
    ("Operating points of the selector at ss_cold",
     "benches/blocks/sel_tb.sp",
     ["gap_i_ps", "gap_q_ps", "gate_high_min_i", "gate_high_min_q", "mismatch_i_deg", "mismatch_q_deg"],
     [("ss_cold", "", [])]),
    ("Operating points of the interpolator stack at ss_cold",
     "benches/blocks/interp_tb.sp",
     ["source_a_op", "source_b_op", "tail0_op", "tail63_op", "tail0_min", "tail63_min", "tail_vdsat",
      "driver_vds_min", "driver_vdsat"],
     [("ss_cold", f"_count{count}", [f"count={count}"]) for count in (0, 32)]),
    ("Operating points of the buffer stacks at ss_cold",
     "benches/blocks/buf_stack_op.sp",
     ["stage1_tail_vds", "stage2_tail_vds", "limiter1_tail_vds", "limiter4_tail_vds", "converter_tail_vds",
      "tail_vdsat"],
     [("ss_cold", "", [])]),
]


def figures(log, names):
    found = {}
    for name in names:
        match = re.findall(rf"(?mi)^\s*(?:\w+\.)?{re.escape(name)}\s*=\s*(\S+)", log)
        if not match:
            raise SystemExit(f"block_checks: no figure {name} in the log")
        found[name] = float(match[-1])
    return found


def list_table(caption, header, rows):
    lines = [caption, "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append("   * - " + "\n     - ".join(str(cell) for cell in row))
    return "\n".join(lines) + "\n"


def number(value):
    return f"{value:.4g}"


def trim_results(jobs):
    """Figures of the sign-off trim bench at every corner, from its logs.

    With --logs the logs of an earlier run are read where each is newer than
    every netlist; otherwise the bench runs through signoff sim.
    """
    folder = ROOT / "build" / "blocks" / "trim_signoff"
    logs = {corner: folder / "spec" / "trim" / corner / "command.log" for corner in CORNERS}
    fresh = all(log.exists() and log.stat().st_mtime > netlists_time() for log in logs.values())
    if "--logs" not in sys.argv or not fresh:
        subprocess.run(["signoff", "sim", "signoff/ingrot.toml", "trim", "--corner", ",".join(CORNERS),
                        "-j", str(jobs), "--out", str(folder)], cwd=ROOT, capture_output=True, text=True)
    results = {}
    for corner, log in logs.items():
        if not log.exists():
            raise SystemExit(f"block_checks: the trim bench left no log at {corner}; see {folder}")
        results[corner] = trim_log(log.read_text(), log)
    return results


def trim_log(text, where):
    """Figures, boundary errors, duties and latch swings of one corner's trim log."""
    values = figures(text, TRIM_FIGURES)
    errors = dict(re.findall(r"(?m)^trim (\d) boundary error (\S+) deg", text))
    runs = re.findall(r"(?m)^trim (\d) code\s+(\d+) phase\s+\S+ deg duty\s+(\S+) % .* latch swing (\S+) V", text)
    if sorted(errors) != [str(code) for code in range(8)] or len(runs) != 16:
        raise SystemExit(f"block_checks: the trim log lacks a trim code; see {where}")
    values["errors"] = [float(errors[str(code)]) for code in range(8)]
    values["duty"] = [float(duty) for _, _, duty, _ in runs]
    values["swing"] = {int(code): float(swing) for code, run_code, _, swing in runs if run_code == "0"}
    return values


def trim_tables(results):
    corners = [corner for corner in CORNERS if corner in results]
    rows = [[code] + [f"{results[c]['errors'][code]:+.3f}" for c in corners]
            + [f"{results[c]['swing'][code]:.3f}" for c in corners] for code in range(8)]
    header = ["Trim code"] + [f"Error {c} (deg)" for c in corners] + [f"Swing {c} (V)" for c in corners]
    text = list_table("Boundary error phase(32) - phase(0) - 90 degrees of the output's fundamental, and "
                      "single-ended latch swing at code 0 (``benches/trim.py``, the sign-off bench trim).",
                      header, rows)
    rows = [[c, f"{v['step_deg']:.3f}", f"{v['step_min_deg']:.3f} to {v['step_max_deg']:.3f}",
             f"+-{v['range_deg']:.2f}", f"{v['untrimmed_deg']:+.3f}", "yes" if v["reversals"] == 0 else "no",
             f"{min(v['duty']):.1f} to {max(v['duty']):.1f}"]
            for c, v in ((c, results[c]) for c in corners)]
    text += "\n" + list_table("Carrier's trim step, range, untrimmed error (mean of codes 3 and 4), "
                              "monotonicity and output duty.",
                              ["Corner", "Mean step (deg)", "Steps (deg)", "Range (deg)", "Untrimmed (deg)",
                               "Monotonic", "Duty (%)"], rows)
    return text


def law_tables(deck, results):
    text = []
    for corner in CORNERS:
        runs = [(int(label.split("_count")[1]), values) for label, values in results
                if label.startswith(corner + "_count")]
        if not runs:
            continue
        offsets = [values["sum_phase_deg"] - values["law_deg"] for _, values in runs]
        mean = sum(offsets) / len(offsets)
        rows = [[count, f"{(offset - mean) / 2.8125:+.3f}", f"{v['sum_third_pct']:.2f}", f"{v['limiter_third_pct']:.2f}",
                 f"{v['pair_a_ratio']:.3f}", f"{v['pair_b_ratio']:.3f}", f"{v['gate_swing_v']:.3f}",
                 f"{v['rise_ps']:.0f} / {v['fall_ps']:.0f}"]
                for (count, v), offset in zip(runs, offsets)]
        header = ["Count", "Law error (LSB)", "H3 sum (%)", "H3 limiter input (%)", "Pair A current ratio",
                  "Pair B current ratio", "Gate swing (V)", "Gate edges (ps)"]
        text.append(list_table(f"Pair law at {corner} (``{deck}``, schematic core), law error about its mean over the counts.",
                               header, rows))
    return "\n".join(text)


def plain_table(deck, names, results):
    rows = [[label] + [number(values[name]) for name in names] for label, values in results]
    return list_table(f"Figures of ``{deck}``.", ["Run"] + names, rows)


def netlists_time():
    paths = [*(ROOT / "build" / "xschem").glob("*.sub"), ROOT / "build" / "extracted" / "ingrot_interp_reduced.spice"]
    return max(path.stat().st_mtime for path in paths)


def read_one(deck, corner, tag, parameters, names):
    folder = ROOT / "build" / "blocks" / f"{Path(deck).stem}-{corner}{tag}_blocks"
    if not (folder / "run.log").exists() or (folder / "run.log").stat().st_mtime < netlists_time():
        return run_one(deck, corner, tag, parameters, names)
    log = (folder / "run.log").read_text()
    if re.search(r"(?m)^(Error|.*Timestep too small)", log):
        raise SystemExit(f"block_checks: {deck} at {corner}{tag} failed; see {folder / 'run.log'}")
    return f"{corner}{tag}", figures(log, names)


def run_one(deck, corner, tag, parameters, names):
    # Device probes need the schematic's device names, which the extraction does not keep.
    text = (ROOT / deck).read_text()
    extracted = blocksim.SCHEMATIC_CORE in text and "@n.xdut.xinterp." not in text
    code, log, folder = blocksim.run(ROOT / deck, corner, parameters, tag + "_blocks", extracted=extracted)
    if code != 0 or re.search(r"(?m)^(Error|.*Timestep too small)", log):
        raise SystemExit(f"block_checks: {deck} at {corner}{tag} failed; see {folder / 'run.log'}")
    return f"{corner}{tag}", figures(log, names)


def main():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
    source = f"commit {commit}" + (" with uncommitted changes" if dirty else "")
    sections = [".. Included by the block checks document.", "",
                f"Written by ``scripts/block_checks.py`` (``make blocks``) from the runs of {source} on "
                f"{datetime.date.today().isoformat()}. Every run is one ngspice process with one thread, in "
                "``build/blocks/DECK-CORNER_TAG_blocks``, with the whole IP around the block, the drawn "
                "interpolator core as its reduced extraction (its schematic where a testbench reads the "
                "core's devices by name, as marked) and the code lines held by static sources. Do not edit this file by hand.", ""]
    jobs = int(os.environ.get("BLOCK_JOBS", "2"))
    heading = "1.1 Quadrature trim step of the carrier"
    sections += [heading, "-" * len(heading), "", trim_tables(trim_results(jobs))]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for index, (title, deck, names, runs) in enumerate(CHECKS, 2):
            if "--logs" in sys.argv:
                futures = [pool.submit(read_one, deck, corner, tag, parameters, names) for corner, tag, parameters in runs]
            else:
                futures = [pool.submit(run_one, deck, corner, tag, parameters, names) for corner, tag, parameters in runs]
            results = [future.result() for future in futures]
            heading = f"1.{index} {title}"
            sections += [heading, "-" * len(heading), ""]
            if deck.endswith("interp_chk.sp"):
                sections.append(law_tables(deck, results))
            else:
                sections.append(plain_table(deck, names, results))
    OUTPUT.write_text("\n".join(sections))
    print(OUTPUT.read_text())


if __name__ == "__main__":
    main()
