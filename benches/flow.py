#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow.py : stock OpenROAD flow of the logic, its violations and slack
# ---------------------------------------------------------------------------
"""Runs flow/run.sh in $SIGNOFF_DIR (build/flow when run by hand), then
times the finished design in one OpenROAD session for each standard-cell
corner, with the flow's extracted parasitics and the SDC's derates, and
prints the routing, antenna and electrical violations and the worst slack."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIB_DIR = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DESIGN = "ihp-sg13g2/ingrot_ctrl/base"
SECTIONS = ["corner", "setup", "hold", "recovery", "removal", "electrical", "violators"]
CHECKS = {"max slew": "slew", "max capacitance": "capacitance", "max fanout": "fanout"}

FLOAT = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# ---------------------------------------------------------------------------
# Report parsing
# ---------------------------------------------------------------------------

def split_sections(text):
    """Lines of each '== NAME' section of report.tcl's output, which must end with '== end'."""
    found, current = {}, None
    for line in text.splitlines():
        if line.startswith("== "):
            current = line[3:].split()[0] if line[3:].split() else ""
            if current in found:
                raise FlowError(f"section {current} appears twice")
            found[current] = [line[3:]]
        elif current is not None:
            found[current].append(line)
    missing = [name for name in SECTIONS + ["end"] if name not in found]
    if missing:
        raise FlowError(f"report lacks the sections {', '.join(missing)}")
    return found


def worst_slack(lines, side):
    """The value of the single 'worst slack max|min X' line."""
    values = []
    for line in lines:
        if line.startswith("worst slack"):
            match = re.fullmatch(rf"worst slack {side} ({FLOAT})", line.strip())
            if not match:
                raise FlowError(f"garbled line: {line!r}")
            values.append(float(match.group(1)))
    if len(values) != 1:
        raise FlowError(f"expected one 'worst slack {side}' line, found {len(values)}")
    return values[0]


def endpoint_slack(lines, side):
    """The slack of the one endpoint in an asynchronous-group report_checks -format end."""
    group = "max_delay/setup" if side == "max" else "min_delay/hold"
    if not any(line.strip() == f"{group} group asynchronous" for line in lines):
        raise FlowError(f"no {group} paths of the asynchronous group (recovery or removal untimed)")
    values = []
    for line in lines:
        if line.rstrip().endswith(("(MET)", "(VIOLATED)")):
            match = re.search(rf"\s({FLOAT})\s+\((MET|VIOLATED)\)$", line.rstrip())
            if not match:
                raise FlowError(f"garbled line: {line!r}")
            values.append(float(match.group(1)))
    if len(values) != 1:
        raise FlowError(f"expected one asynchronous endpoint, found {len(values)}")
    return values[0]


def check_tables(lines, violators):
    """Rows of report_check_types under each heading; with violators, only the violations."""
    rows = {name: [] for name in CHECKS.values()}
    heading = None
    for line in lines[1:]:
        text = line.strip()
        if not text or set(text) == {"-"} or text.startswith(("Pin ", "[INFO ", "[WARNING ")):
            continue
        if text in CHECKS:
            heading = CHECKS[text]
            continue
        match = re.fullmatch(rf"\S+(?: \([^)]*\))?\s+({FLOAT})\s+({FLOAT})\s+({FLOAT})\s+\((MET|VIOLATED)\)", text)
        if heading is None or not match:
            raise FlowError(f"garbled line: {line!r}")
        if violators and match.group(4) != "VIOLATED":
            raise FlowError(f"a met check among the violators: {line!r}")
        rows[heading].append(match.group(4))
    return rows


def parse_corner(text, corner):
    """Setup, hold, recovery and removal slack and electrical violations at one corner."""
    sections = split_sections(text)
    if sections["corner"][0].split()[1:] != [corner]:
        raise FlowError(f"report is of corner {sections['corner'][0]!r}, not {corner}")
    result = {
        "setup": worst_slack(sections["setup"], "max"),
        "hold": worst_slack(sections["hold"], "min"),
        "recovery": endpoint_slack(sections["recovery"], "max"),
        "removal": endpoint_slack(sections["removal"], "min"),
    }
    checked = check_tables(sections["electrical"], violators=False)
    for name, rows in checked.items():
        if len(rows) != 1:
            raise FlowError(f"the {name} check reported {len(rows)} worst pins, not one")
    for name, rows in check_tables(sections["violators"], violators=True).items():
        result[f"{name}_violations"] = len(rows)
    return result


def parse_antennas(text):
    """Net and pin violations of check_antennas."""
    counts = {}
    for kind, code in (("net", "ANT-0002"), ("pin", "ANT-0001")):
        lines = [line for line in text.splitlines() if code in line]
        if len(lines) != 1:
            raise FlowError(f"expected one {code} line from check_antennas, found {len(lines)}")
        match = re.search(rf"Found (\d+) {kind} violations\.", lines[0])
        if not match:
            raise FlowError(f"garbled line: {lines[0]!r}")
        counts[kind] = int(match.group(1))
    return counts


def parse_drc(report, metrics):
    """Detailed-routing violations in the DRC report, matched against the router's own count."""
    count = sum(1 for line in report.splitlines() if line.startswith("violation type:"))
    try:
        logged = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"routing metrics lack the DRC count ({error})") from error
    if not isinstance(logged, int) or logged != count:
        raise FlowError(f"the DRC report holds {count} violations and the router counted {logged!r}")
    return count


def violation_counts(drc, antennas, corners):
    """Each violation count by name: routing DRC, antenna nets and each corner's electrical checks."""
    counts = {"drc": drc, "antenna": antennas}
    for corner, result in corners.items():
        for name in CHECKS.values():
            counts[f"{corner}_{name}"] = result[f"{name}_violations"]
    return counts


def worst(corners):
    """The worst setup or hold slack over every corner, recovery and removal included."""
    if not corners:
        raise FlowError("no corner was timed")
    return min(min(result["setup"], result["hold"], result["recovery"], result["removal"])
               for result in corners.values())


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def run(name, command, log, env=None):
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=ROOT, env=env, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"{name} exited with {status}, see {log}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")).resolve() / "flow"
    work.mkdir(parents=True, exist_ok=True)

    # flow
    run("flow/run.sh", ["bash", str(ROOT / "flow/run.sh"), str(work)], work / "flow.log")
    results = work / "results" / DESIGN
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (odb, spef, results / "6_final.gds"):
        if not path.is_file():
            raise FlowError(f"{path} is missing")

    # violations of the routed design
    drc = parse_drc(read(work / "reports" / DESIGN / "5_route_drc.rpt"), read(work / "logs" / DESIGN / "5_2_route.json"))

    # each corner alone
    corners, antennas = {}, None
    for corner, library in CORNERS.items():
        env = dict(os.environ, FLOW_ODB=str(odb), FLOW_SPEF=str(spef), FLOW_LIB=str(LIB_DIR / library),
                   FLOW_SDC=str(ROOT / "flow/ingrot_ctrl.sdc"), FLOW_CORNER=corner,
                   FLOW_ANTENNAS="1" if corner == "slow" else "0", HOME=str(work / "home"))
        log = work / f"report_{corner}.log"
        run(f"report.tcl at {corner}", ["openroad", "-no_init", "-exit", "-threads", "1", str(ROOT / "flow/report.tcl")], log, env)
        text = read(log)
        corners[corner] = parse_corner(text, corner)
        if corner == "slow":
            antennas = parse_antennas(text)["net"]

    counts = violation_counts(drc, antennas, corners)
    for name, count in counts.items():
        print(f"{name}_violations = {count}")
    print(f"violations = {sum(counts.values())}")
    for corner, result in corners.items():
        for check in ("setup", "hold", "recovery", "removal"):
            print(f"{corner}_{check}_ns = {result[check]:.4f}")
    print(f"slack_ns = {worst(corners):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
