#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# block_checks.py : block testbench runs behind the design-review checks
# ---------------------------------------------------------------------------
"""Runs the block testbenches that the design-review findings call for and
writes their figures as reStructuredText tables to build/blocks/block_checks.rst.
Every run must print every figure that its table asks for, or the script
fails."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocksim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
HARMONIC_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_cold_rhigh"]

# (title, deck, figures, runs as (corner, tag, parameters))
CHECKS = [
    ("Interpolator and buffer at codes 0 and 16 (counts 0 and 32)",
     "benches/blocks/interp_chk.sp",
     ["sum_third_pct", "limiter_third_pct", "pair_a_ratio", "pair_b_ratio", "pair_a_h1_unit_ua", "pair_b_h1_unit_ua"],
     [(corner, f"_count{count}", [f"count={count}"]) for corner in HARMONIC_CORNERS for count in (0, 32)]),
    ("Unit-tail line charge after a supply ramp",
     "benches/blocks/bias_tb.sp",
     ["line_charge_ns", "current_charge_ns", "total_current"],
     [("ss_cold", "", [])]),
    ("Operating points of the interpolator stack at ss_cold",
     "benches/blocks/interp_tb.sp",
     ["source_a_op", "source_b_op", "tail0_op", "tail63_op", "tail0_min", "tail63_min"],
     [("ss_cold", f"_count{count}", [f"count={count}"]) for count in (0, 32)]),
    ("Operating points of the divider stack at ss_cold",
     "benches/blocks/div2_tb.sp",
     ["vds_clock_m", "vds_tail_m", "vds_clock_s", "vds_tail_s", "tail_overdrive", "tail_vdsat"],
     [("ss_cold", "", [])]),
    ("Operating points of the buffer stacks at ss_cold",
     "benches/blocks/buf_stack_op.sp",
     ["stage1_tail_vds", "stage2_tail_vds", "limiter1_tail_vds", "limiter4_tail_vds", "converter_tail_vds", "tail_vdsat"],
     [("ss_cold", "", [])]),
]


def figures(log, names):
    found = {}
    for name in names:
        match = re.findall(rf"(?mi)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
        if not match:
            raise SystemExit(f"block_checks: no figure {name} in the log")
        found[name] = float(match[-1])
    return found


def table(title, names, results):
    lines = [title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - run\n" + "".join(f"     - {name}\n" for name in names).rstrip("\n"))
    for label, values in results:
        lines.append(f"   * - {label}\n" + "".join(f"     - {values[name]:.4g}\n" for name in names).rstrip("\n"))
    return "\n".join(lines) + "\n"


def run_one(deck, corner, tag, parameters, names):
    code, log, folder = blocksim.run(ROOT / deck, corner, parameters, tag)
    if code != 0 or re.search(r"(?m)^(Error|.*Timestep too small)", log):
        raise SystemExit(f"block_checks: {deck} at {corner}{tag} failed; see {folder / 'run.log'}")
    return f"{corner}{tag}", figures(log, names)


def main():
    out = ROOT / "build" / "blocks" / "block_checks.rst"
    sections = []
    with ThreadPoolExecutor(max_workers=4) as pool:
        for title, deck, names, runs in CHECKS:
            jobs = [pool.submit(run_one, deck, corner, tag, parameters, names) for corner, tag, parameters in runs]
            sections.append(table(title, names, [job.result() for job in jobs]))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(sections))
    print(out.read_text())


if __name__ == "__main__":
    main()
