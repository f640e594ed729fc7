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

# (title, deck, figures, runs as (corner, tag, parameters))
CHECKS = [
    ("Divider skew and latch swing at every trim code",
     "benches/blocks/div2_trim.sp",
     [f"skew_{code}" for code in range(8)] + [f"swing_{code}" for code in range(8)]
     + ["step_mean_deg", "step_min_deg", "step_max_deg", "untrimmed_deg"],
     [(corner, "", []) for corner in CORNERS]),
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


def divider_tables(deck, results):
    by_corner = dict(results)
    corners = [corner for corner in CORNERS if corner in by_corner]
    rows = [[code] + [f"{by_corner[c][f'skew_{code}']:+.3f}" for c in corners]
            + [f"{by_corner[c][f'swing_{code}']:.3f}" for c in corners] for code in range(8)]
    header = ["Trim code"] + [f"Skew {c} (deg)" for c in corners] + [f"Swing {c} (V)" for c in corners]
    text = list_table(f"Skew of Q behind I less 90 degrees and single-ended latch swing (``{deck}``).", header, rows)
    rows = [[c, f"{v['step_mean_deg']:.3f}", f"{v['step_min_deg']:.3f} to {v['step_max_deg']:.3f}",
             f"{v['untrimmed_deg']:+.3f}", "yes" if v["step_min_deg"] > 0 else "no"]
            for c, v in ((c, by_corner[c]) for c in corners)]
    text += "\n" + list_table("Trim step, untrimmed skew (mean of codes 3 and 4) and monotonicity.",
                              ["Corner", "Mean step (deg)", "Steps (deg)", "Untrimmed (deg)", "Monotonic"], rows)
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
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for index, (title, deck, names, runs) in enumerate(CHECKS, 1):
            if "--logs" in sys.argv:
                futures = [pool.submit(read_one, deck, corner, tag, parameters, names) for corner, tag, parameters in runs]
            else:
                futures = [pool.submit(run_one, deck, corner, tag, parameters, names) for corner, tag, parameters in runs]
            results = [future.result() for future in futures]
            heading = f"1.{index} {title}"
            sections += [heading, "-" * len(heading), ""]
            if deck.endswith("div2_trim.sp"):
                sections.append(divider_tables(deck, results))
            elif deck.endswith("interp_chk.sp"):
                sections.append(law_tables(deck, results))
            else:
                sections.append(plain_table(deck, names, results))
    OUTPUT.write_text("\n".join(sections))
    print(OUTPUT.read_text())


if __name__ == "__main__":
    main()
