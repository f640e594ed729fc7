#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# quadrature.py : quadrature error of one mismatch sample, untrimmed and trimmed
# ---------------------------------------------------------------------------
"""Runs codes 0, 32, 64 and 96, each a short transient from its own
operating point with the register's outputs held by static sources, at trim
codes 3 and 4, picks the sample's trim code from its own untrimmed steps and
the nominal 0.5 degree trim step, and reruns the four codes at that trim code
unless it is 3 or 4, all in one ngspice process so that the sample keeps its mismatch. Prints the
largest deviation of the four boundary steps from 90 degrees, untrimmed (mean
of trim codes 3 and 4) and trimmed.

The model does not exist yet, so the trim step is the nominal one and not the
step measured at the corner.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

import command
import phase
import post
import timing

HERE = Path(__file__).resolve().parent
TRIM_STEP_DEG = 0.5
CODES = (0, 32, 64, 96)
PERIOD = 400e-12
STOP = timing.HELD_STOP
# each phase is the last rising edge of its run
EDGE_FROM = STOP - 2 * PERIOD


def held_runs(trim):
    """Control lines that run the four codes at one trim code."""
    lines = []
    for index, code in enumerate(CODES):
        name = f"edge_{trim}_{index}"
        lines += [f"alterparam trim = {'$chosen_trim' if trim == 'chosen' else trim}",
                  f"alterparam code = {code}",
                  "reset",
                  "run",
                  "let half = v(vdd)[0]/2",
                  f"meas tran {name} when v(out)=$&half rise=last from={EDGE_FROM}",
                  f'set {name} = "$&{name}"',
                  f"wrdata quadrature_{trim}_{code}.txt v(out) v(xdut.qp) v(xdut.qn)"]
    return lines


def deck(header, netlist):
    # a chosen trim code of 3 or 4 takes the edges already run
    reused = {trim: [f'echo "edge_chosen_{index} = $edge_{trim}_{index}"' for index in range(4)] for trim in ("3", "4")}
    runs = [*held_runs("3"), *held_runs("4"), *choice(),
            "if chosen eq 3", *reused["3"],
            "else",
            "if chosen eq 4", *reused["4"],
            "else", *held_runs("chosen"),
            "end",
            "end"]
    title = f"quadrature sample {os.environ.get('SIGNOFF_SEED', '')} at {os.environ.get('SIGNOFF_CORNER', '')}"
    return command.held_deck(title, header, netlist, 4, "v(out) v(vdd) v(xdut.qp) v(xdut.qn)", STOP, runs)


def choice():
    """Control lines that pick the trim code from the runs at codes 3 and 4.

    Each run is a plot of its own, so every edge was copied to a shell
    variable while its plot was current, and the choice is kept in one too.
    """
    lines = []
    for trim in ("3", "4"):
        edge = [f"$edge_{trim}_{index}" for index in range(4)]
        lines += [f"let step{index} = {edge[(index + 1) % 4]} - {edge[index]}" for index in range(4)]
        lines += [f"let step{index} = step{index} - 400e-12*floor(step{index}/400e-12 + 0.5)" for index in range(4)]
        lines += [f"let skew_{trim} = (step0 - step1 + step2 - step3)/8*900e9"]
        lines += [f'set skew_{trim} = "$&skew_{trim}"']
    lines += ["let skew = $skew_3 + $skew_4",
              f"let chosen = floor(3.5 - skew/{TRIM_STEP_DEG} + 0.5)",
              "if chosen lt 0", "  let chosen = 0", "end",
              "if chosen gt 7", "  let chosen = 7", "end",
              'set chosen_trim = "$&chosen"',
              'echo "chosen_trim = $chosen_trim"']
    return lines


def boundary_steps(edges):
    """The four boundary steps in degrees from the four edge times."""
    edges = np.asarray(edges, dtype=float)
    delays = np.roll(edges, -1) - edges
    delays -= PERIOD * np.floor(delays / PERIOD + 0.5)
    return delays / PERIOD * 360.0


def skew_deg(steps):
    """Extra lag of Q behind I: the boundary steps alternate 90 + skew, 90 - skew."""
    return float((steps[0] - steps[1] + steps[2] - steps[3]) / 4)


def choose_trim(skew):
    return int(min(7, max(0, np.floor(3.5 - skew / TRIM_STEP_DEG + 0.5))))


def agrees(skew, run_code):
    """Whether the run's trim code matches the one the printed edges give.

    The run chooses from its own copies of the edges and the log prints them
    to seven digits, so a skew within about 0.005 degree of a decision
    boundary may round to the code on either side of it.
    """
    code = choose_trim(skew)
    if code == run_code:
        return True
    position = 3.5 - skew / TRIM_STEP_DEG + 0.5
    return abs(code - run_code) == 1 and abs(position - round(position)) < 0.01


def chosen_run(log):
    """Whether the four codes were run again at a chosen trim code other than 3 or 4."""
    match = re.search(r"(?m)^chosen_trim\s*=\s*(\S+)", log)
    if not match:
        raise SystemExit("quadrature: no chosen_trim in the log")
    try:
        return float(match[1]) not in (3.0, 4.0)
    except ValueError:
        raise SystemExit(f"quadrature: chosen_trim = {match[1]} is not a number") from None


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
    chosen = int(values["chosen_trim"])
    if not agrees(skew_deg(untrimmed), chosen):
        raise SystemExit(f"quadrature: the run chose trim {chosen}, the measured steps give "
                         f"{choose_trim(skew_deg(untrimmed))}")
    return {
        "trim_code": chosen,
        "untrimmed_skew_deg": skew_deg(untrimmed),
        "error_untrimmed_deg": float(np.max(np.abs(untrimmed - 90.0))),
        "error_deg": float(np.max(np.abs(steps["chosen"] - 90.0))),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = command.corner_files("quadrature")
    log = command.run(folder, "quadrature.sp", deck(header, netlist), "quadrature")
    try:
        for trim in ("3", "4", *(["chosen"] if chosen_run(log) else [])):
            for code in CODES:
                post.divider_state(phase.read_wrdata(folder / f"quadrature_{trim}_{code}.txt",
                                                     [post.OUT, post.Q_P, post.Q_N]))
    except phase.MeasurementError as error:
        raise SystemExit(f"quadrature: {error}") from None
    for name, value in figures(log).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    sys.exit(main())
