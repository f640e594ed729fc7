#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post.py : figures of the transistor testbenches from their waveforms
# ---------------------------------------------------------------------------
"""Reads the waveforms that a testbench wrote with wrdata into its run folder
and prints its figures as 'name = value'. A failed check or a waveform that
cannot be read ends the script with an error, so the run is void."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

import phase
import timing
from phase import LSB_DEG, MeasurementError

OUT, Q_P, Q_N = "v(out)", "v(xdut.qp)", "v(xdut.qn)"
CLOCK_PERIOD = 200e-12
# Q is sampled at the 5 GHz source's rising crossings, where it is steady
# (I switches just after them). From the .ic state, qp - qn is positive at
# the first crossing after t=0 and alternates from there.
STATE_SAMPLE = 200e-12
STATE_FIRST = +1


def divider_state(wave, start=0.0):
    """Check Q at every clock sample of a run; the first must match the .ic state."""
    time, level = wave["time"], wave[Q_P] - wave[Q_N]
    samples = np.arange(start + STATE_SAMPLE, time[-1], CLOCK_PERIOD)
    if len(samples) < 2:
        raise MeasurementError("the run is too short to check the divider state")
    measured = np.sign(np.interp(samples, time, level))
    expected = STATE_FIRST * (-1.0) ** np.arange(len(samples))
    wrong = np.nonzero(measured != expected)[0]
    if len(wrong):
        first = samples[wrong[0]]
        kind = "at its first clock edge" if wrong[0] == 0 else f"at {first * 1e9:.3f} ns (a slip)"
        raise MeasurementError(f"divider state wrong {kind}")
    return len(samples)


def rising(wave, vdd, **window):
    return phase.crossings(wave["time"], wave[OUT], vdd / 2, True, **window)


def falling(wave, vdd, **window):
    return phase.crossings(wave["time"], wave[OUT], vdd / 2, False, **window)


def swing_pct(wave, vdd, start, stop):
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError("too few points to measure the swing")
    out = wave[OUT][inside]
    return (out.max() - out.min()) / vdd * 100.0


# Benches

def chain(folder, vdd, segment):
    wave = phase.read_wrdata(folder / "chain.txt", [OUT, Q_P, Q_N])
    divider_state(wave)
    edges = rising(wave, vdd)
    phases, codes, swings = [], [], []
    for slot in range(32):
        stop = timing.edge(timing.FIRST_SAMPLE + 2 + slot, timing.CHAIN_PERIOD)
        last = phase.last_edge(edges, stop)
        if last < stop - phase.CARRIER_PERIOD:
            raise MeasurementError(f"slot {slot}: no rising edge in the last carrier period")
        phases.append(phase.edge_phase(last))
        codes.append(timing.chain_code(32 * segment + slot))
        swings.append(swing_pct(wave, vdd, stop - 1e-9, stop))
    deviation = phase.deviations(phases, codes) / LSB_DEG
    for slot, (code, degrees, error, swing) in enumerate(zip(codes, phases, deviation, swings)):
        print(f"slot {slot:2d} code {code:3d} phase {degrees:8.3f} deg error {error:+.3f} LSB swing {swing:.1f} %")
    print(f"phase_error_lsb = {np.max(np.abs(deviation)):.4f}")
    print(f"swing_pct = {min(swings):.3f}")


def dnl(folder, vdd, codes=range(33)):
    phases = []
    for code in codes:
        wave = phase.read_wrdata(folder / f"dnl_{code}.txt", [OUT, Q_P, Q_N])
        divider_state(wave)
        stop = wave["time"][-1]
        edges = rising(wave, vdd, start=stop - 2e-9)
        if len(edges) < 4:
            raise MeasurementError(f"code {code}: too few edges in the last 2 ns")
        phases.append(phase.circular_mean([phase.edge_phase(time) for time in edges]) % 360.0)
    steps = phase.wrap(np.diff(phases)) / LSB_DEG
    for code, degrees, step in zip(codes, phases, [np.nan, *steps]):
        print(f"code {code:3d} phase {degrees:8.3f} deg step {step:+.3f} LSB")
    print(f"dnl_lsb = {phase.dnl_lsb(phases):.4f}")


def settling(folder, vdd):
    wave = phase.read_wrdata(folder / "settling.txt", [OUT, Q_P, Q_N])
    divider_state(wave)
    hold, codes = timing.SETTLING_HOLD, timing.SETTLING_CODES
    times = []
    for index in range(1, len(codes)):
        start = timing.edge(timing.FIRST_SAMPLE + hold * index, timing.UPDATE_PERIOD)
        stop = timing.edge(timing.FIRST_SAMPLE + hold * (index + 1), timing.UPDATE_PERIOD)
        edges = {"rising": rising(wave, vdd, start=start, stop=stop),
                 "falling": falling(wave, vdd, start=start, stop=stop)}
        settle = phase.settle_time(edges, start, LSB_DEG / 360.0 * phase.CARRIER_PERIOD)
        step = (codes[index] - codes[index - 1]) % 128
        judged = min(step, 128 - step) <= 32
        print(f"step {codes[index - 1]:3d} to {codes[index]:3d} settles in {settle * 1e9:.3f} ns"
              + ("" if judged else " (a half-turn step, not judged)"))
        if judged:
            times.append(settle)
    print(f"settle_ns = {max(times) * 1e9:.4f}")


def startup(folder, vdd):
    settled = phase.read_wrdata(folder / "startup_settled.txt", [OUT, Q_P, Q_N])
    divider_state(settled)
    edges = rising(settled, vdd, start=settled["time"][-1] - 2e-9)
    if len(edges) < 4:
        raise MeasurementError("the settled run has too few edges")
    # modulo 180 degrees: a supply ramp may leave the divider in either state
    target = phase.circular_mean([2 * phase.edge_phase(time) for time in edges]) / 2
    ramp = phase.read_wrdata(folder / "startup_ramp.txt", [OUT])
    edges = rising(ramp, vdd)
    if len(edges) < 8:
        raise MeasurementError("the ramped run has too few edges")
    good = []
    for time in edges:
        error = phase.wrap(2 * (phase.edge_phase(time) - target)) / 2
        full = swing_pct(ramp, vdd, time - phase.CARRIER_PERIOD / 2, time + phase.CARRIER_PERIOD / 2) >= 80.0
        good.append(abs(error) <= LSB_DEG and full)
    if not all(good[-4:]):
        raise MeasurementError("the carrier had not reached its phase and swing by the end of the run")
    bad = [index for index, ok in enumerate(good) if not ok]
    first = bad[-1] + 1 if bad else 0
    print(f"start_ns = {edges[first] * 1e9:.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["chain", "dnl", "settling", "startup"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--segment", type=float, default=os.environ.get("SIGNOFF_SEGMENT"))
    args = parser.parse_args()
    if args.vdd is None:
        parser.error("the supply is unknown: give --vdd or set SIGNOFF_VDD")
    folder = Path(args.folder)
    try:
        if args.bench == "chain":
            if args.segment is None:
                parser.error("chain needs --segment or SIGNOFF_SEGMENT")
            if args.segment != int(args.segment):
                parser.error(f"segment {args.segment} is not a whole number")
            chain(folder, args.vdd, int(args.segment))
        else:
            {"dnl": dnl, "settling": settling, "startup": startup}[args.bench](folder, args.vdd)
    except MeasurementError as error:
        sys.exit(f"{args.bench}: {error}")


if __name__ == "__main__":
    main()
