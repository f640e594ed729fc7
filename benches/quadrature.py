#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# quadrature.py : quadrature error of one mismatch sample, untrimmed and trimmed
# ---------------------------------------------------------------------------
"""Runs codes 0, 32, 64 and 96 in one transient at trim codes 3 and 4, picks
the sample's trim code from its own untrimmed steps and the nominal 0.5 degree
trim step, and reruns at that code, all in one ngspice process so that the
sample keeps its mismatch. Prints the largest deviation of the four boundary
steps from 90 degrees, untrimmed (mean of codes 3 and 4) and trimmed.

The model does not exist yet, so the trim step is the nominal one and not the
step measured at the corner.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import phase
import post

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
TRIM_STEP_DEG = 0.5
CODES = (0, 32, 64, 96)
SLOT = 4e-9
PERIOD = 400e-12
# codes are sampled at 0.5, 4.5, 8.5 and 12.5 ns; each phase is read from the
# last rising edge before the next code can reach the output (sample + tco)
WINDOWS = [(4.3e-9 + SLOT * index, 5.1e-9 + SLOT * index) for index in range(4)]
STOP = 17.1e-9


def inlined(path):
    """A project include with its own includes and $ROOT written out."""
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).split("\n"):
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if match:
            lines.append(inlined((path.parent / match[1]).resolve()))
        else:
            lines.append(line)
    return "\n".join(lines)


def deck(header, netlist):
    measures = []
    for trim in ("3", "4", "chosen"):
        for index, (start, stop) in enumerate(WINDOWS):
            measures.append(f"meas tran edge_{trim}_{index} when v(out)=$&half rise=last from={start} to={stop}")
    runs = []
    for trim in (3, 4):
        runs += [f"alterparam trim = {trim}", "reset", "run", "let half = v(vdd)[0]/2"]
        runs += [line for line in measures if f"edge_{trim}_" in line]
        runs += [f"wrdata quadrature_{trim}.txt v(out) v(xdut.qp) v(xdut.qn)"]
    # Each run is a plot of its own, so the skew of a run is taken while its
    # measures are current and kept in a shell variable for the choice.
    for trim in (3, 4):
        edge = [f"edge_{trim}_{index}" for index in range(4)]
        at = runs.index(f"wrdata quadrature_{trim}.txt v(out) v(xdut.qp) v(xdut.qn)")
        runs[at:at] = [
            f"let step0 = {edge[1]} - {edge[0]} - 4e-9",
            f"let step1 = {edge[2]} - {edge[1]} - 4e-9",
            f"let step2 = {edge[3]} - {edge[2]} - 4e-9",
            f"let step3 = {edge[0]} - {edge[3]} + 12e-9",
            *(f"let step{index} = step{index} - 400e-12*floor(step{index}/400e-12 + 0.5)" for index in range(4)),
            "let skew_run = (step0 - step1 + step2 - step3)/8*900e9",
            f"set skew_{trim} = \"$&skew_run\"",
        ]
    skew = ["", "* skew of Q from the alternating boundary steps, mean of codes 3 and 4",
            "let skew = $skew_3 + $skew_4"]
    choice = "\n".join(skew) + """
let chosen = floor(3.5 - skew/0.5 + 0.5)
if chosen lt 0
  let chosen = 0
end
if chosen gt 7
  let chosen = 7
end
echo "chosen_trim = $&chosen"
alterparam trim = $&chosen
reset
run
let half = v(vdd)[0]/2
"""
    chosen = [line for line in measures if "edge_chosen_" in line]
    chosen += ["wrdata quadrature_chosen.txt v(out) v(xdut.qp) v(xdut.qn)"]
    return "\n".join([
        f"* quadrature sample {os.environ.get('SIGNOFF_SEED', '')} at {os.environ.get('SIGNOFF_CORNER', '')}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        ".param trim=4",
        inlined(HERE / "ingrot_ip.inc"),
        inlined(HERE / "divider_state.inc"),
        inlined(HERE / "stimulus" / "quadrature_codes.inc"),
        "vvdd vdd 0 {vdd}",
        "vtrim0 trim0 0 {vdd*bit(trim,0)}",
        "vtrim1 trim1 0 {vdd*bit(trim,1)}",
        "vtrim2 trim2 0 {vdd*bit(trim,2)}",
        ".option method=gear reltol=1e-4",
        ".save v(out) v(vdd) v(xdut.qp) v(xdut.qn)",
        f".tran 2p {STOP} 0 4p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *runs,
        choice,
        *chosen,
        ".endc",
        ".end",
    ]) + "\n"


def boundary_steps(edges):
    """The four boundary steps in degrees from the four edge times."""
    edges = np.asarray(edges, dtype=float)
    delays = np.array([edges[1] - edges[0], edges[2] - edges[1], edges[3] - edges[2], edges[0] - edges[3] + 4 * SLOT]) - SLOT
    delays -= PERIOD * np.floor(delays / PERIOD + 0.5)
    return delays / PERIOD * 360.0


def skew_deg(steps):
    """Extra lag of Q behind I: the boundary steps alternate 90 + skew, 90 - skew."""
    return float((steps[0] - steps[1] + steps[2] - steps[3]) / 4)


def choose_trim(skew):
    return int(min(7, max(0, np.floor(3.5 - skew / TRIM_STEP_DEG + 0.5))))


def figures(log):
    values = {}
    for name, value in re.findall(r"(?m)^(edge_\w+|chosen_trim)\s*=\s*(\S+)", log):
        try:
            values[name] = float(value)
        except ValueError:
            raise SystemExit(f"quadrature: {name} = {value} is not a number") from None
    wanted = [f"edge_{trim}_{index}" for trim in ("3", "4", "chosen") for index in range(4)] + ["chosen_trim"]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise SystemExit(f"quadrature: no value for {', '.join(missing)}")
    steps = {trim: boundary_steps([values[f"edge_{trim}_{index}"] for index in range(4)]) for trim in ("3", "4", "chosen")}
    untrimmed = (steps["3"] + steps["4"]) / 2
    chosen = choose_trim(skew_deg(untrimmed))
    if chosen != int(values["chosen_trim"]):
        raise SystemExit(f"quadrature: the run chose trim {values['chosen_trim']:g}, the measured steps give {chosen}")
    return {
        "trim_code": chosen,
        "untrimmed_skew_deg": skew_deg(untrimmed),
        "error_untrimmed_deg": float(np.max(np.abs(untrimmed - 90.0))),
        "error_deg": float(np.max(np.abs(steps["chosen"] - 90.0))),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("quadrature: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and the cells")
    (folder / "quadrature.sp").write_text(deck(header, netlist))
    try:
        run(folder)
    except phase.MeasurementError as error:
        raise SystemExit(f"quadrature: {error}") from None


def run(folder):
    done = subprocess.run(["ngspice", "-b", "quadrature.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "quadrature.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^(Error|.*simulation\(s\) aborted|.*Timestep too small)", done.stdout):
        raise SystemExit(f"quadrature: ngspice failed, see {folder / 'quadrature.log'}")
    for trim in ("3", "4", "chosen"):
        post.divider_state(phase.read_wrdata(folder / f"quadrature_{trim}.txt", [post.OUT, post.Q_P, post.Q_N]))
    for name, value in figures(done.stdout).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    sys.exit(main())
