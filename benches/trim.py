#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim.py : quadrature trim step in the carrier's fundamental
# ---------------------------------------------------------------------------
"""Runs codes 0 and 32 at trim codes 0 to 7, each held by static sources
from its own operating point, in one ngspice process, and prints the
boundary error phase(32) - phase(0) - 90 degrees at every trim code with the
mean step, the smallest and largest step, the range and the reversals."""

import os
import sys

import numpy as np

import command
import phase
import post
import timing

TRIMS = range(8)
CODES = (0, 32)
STOP = timing.HELD_STOP
# the last three carrier periods of each run
WINDOW = 3 * phase.CARRIER_PERIOD
LATCH_P, LATCH_N = "v(xdut.ip)", "v(xdut.in)"
WAVES = [post.OUT, post.Q_P, post.Q_N, LATCH_P, LATCH_N]


def deck(header, netlist):
    runs = []
    for trim in TRIMS:
        for code in CODES:
            runs += [f"alterparam trim = {trim}",
                     f"alterparam code = {code}",
                     "reset",
                     "run",
                     f"wrdata trim_{trim}_{code}.txt {' '.join(WAVES)}"]
    title = f"trim at {os.environ.get('SIGNOFF_CORNER', '')}"
    return command.held_deck(title, header, netlist, 0, " ".join(WAVES), STOP, runs)


def carrier(folder, trim, code, vdd):
    """The carrier and the latch swing of one held run."""
    wave = phase.read_wrdata(folder / f"trim_{trim}_{code}.txt", WAVES)
    post.divider_state(wave)
    stop = wave["time"][-1]
    if stop < STOP * (1 - 1e-6):
        raise phase.MeasurementError(f"trim {trim} code {code}: the run ended at {stop * 1e9:.3f} ns")
    read = phase.fundamental(wave["time"], wave[post.OUT], vdd / 2, stop - WINDOW, stop)
    inside = wave["time"] >= stop - WINDOW
    swing = float(np.max(wave[LATCH_P][inside]) - np.min(wave[LATCH_P][inside]))
    return read, swing


def figures(errors):
    """Step, range and reversals from the boundary errors at trim codes 0 to 7."""
    errors = np.asarray(errors, dtype=float)
    if errors.shape != (len(TRIMS),) or not np.all(np.isfinite(errors)):
        raise phase.MeasurementError(f"the trim needs {len(TRIMS)} finite boundary errors")
    steps = np.diff(errors)
    return {
        "step_deg": float((errors[-1] - errors[0]) / (len(errors) - 1)),
        "step_min_deg": float(np.min(steps)),
        "step_max_deg": float(np.max(steps)),
        "range_deg": float((errors[-1] - errors[0]) / 2),
        "untrimmed_deg": float((errors[3] + errors[4]) / 2),
        "reversals": int(np.count_nonzero(steps <= 0)),
    }


def report(folder, vdd):
    errors = []
    for trim in TRIMS:
        reads = {}
        for code in CODES:
            try:
                reads[code] = carrier(folder, trim, code, vdd)
            except phase.MeasurementError as error:
                raise phase.MeasurementError(f"trim {trim} code {code}: {error}") from None
            read, swing = reads[code]
            print(f"trim {trim} code {code:2d} {read} latch swing {swing:.3f} V")
        error = float(phase.wrap(reads[32][0].phase_deg - reads[0][0].phase_deg - 90.0))
        rising = float(phase.wrap(reads[32][0].rising_deg - reads[0][0].rising_deg - 90.0))
        print(f"trim {trim} boundary error {error:+.3f} deg (rising edges {rising:+.3f} deg)")
        errors.append(error)
    result = figures(errors)
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return result


def main():
    folder, vdd, header, netlist = command.corner("trim")
    command.run(folder, "trim.sp", deck(header, netlist), "trim")
    try:
        report(folder, vdd)
    except phase.MeasurementError as error:
        raise SystemExit(f"trim: {error}") from None


if __name__ == "__main__":
    sys.exit(main())
