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
LINES = ["v(sign_i)", "v(sign_q)", "v(units_b)", "v(units_a)"]
CLOCK_PERIOD = 200e-12
# Q is sampled 60 ps after each rising crossing of the 5 GHz source, where
# it holds: at tt its own crossings fall about 170 ps after the source's,
# so a sample at the crossing itself would catch Q on its edge. From the
# .ic state, qp - qn is positive at the first sample and alternates.
STATE_SAMPLE = 260e-12
STATE_FIRST = +1
# a latch that holds its state shows at least this much of it at a sample
STATE_LEVEL = 0.05
# a held code is read over the last two carrier periods of its run
PHASE_WINDOW = 0.8e-9
# A chain slot is read over its last two carrier periods, from 3.19 ns after
# its sampling edge, where the settling bench finds every corner settled;
# three periods would start at 2.79 ns, inside the 3.3 ns that the settling
# row allows, and read a carrier that may still move.
SLOT_WINDOW = 0.8e-9
# start-up counts once the carrier has held for this long
START_HOLD = 20e-9


def divider_state(wave, start=0.0):
    """Check Q at every clock sample of a run; the first must match the .ic state."""
    time, level = wave["time"], wave[Q_P] - wave[Q_N]
    samples = np.arange(start + STATE_SAMPLE, time[-1], CLOCK_PERIOD)
    if len(samples) < 2:
        raise MeasurementError("the run is too short to check the divider state")
    sampled = np.interp(samples, time, level)
    measured = np.where(np.abs(sampled) >= STATE_LEVEL, np.sign(sampled), 0.0)
    expected = STATE_FIRST * (-1.0) ** np.arange(len(samples))
    wrong = np.nonzero(measured != expected)[0]
    if len(wrong):
        first = samples[wrong[0]]
        kind = "at its first clock edge" if wrong[0] == 0 else f"at {first * 1e9:.3f} ns (a slip)"
        if measured[wrong[0]] == 0:
            kind += f", where Q holds only {sampled[wrong[0]] * 1e3:+.1f} mV"
        raise MeasurementError(f"divider state wrong {kind}")
    return len(samples)


def logic_acted(wave, vdd, checks):
    """The register's lines at each (time, code) of checks, as the decoder sets them.

    The lines come from d_cosim's bridges, so a run in which the logic did not
    act reads the reset state or stale levels and fails here.
    """
    time = wave["time"]
    for when, code in checks:
        if not time[0] <= when <= time[-1]:
            raise MeasurementError(f"no waveform at {when * 1e9:.3f} ns to check the logic")
        levels = [float(np.interp(when, time, wave[name])) for name in LINES]
        units, sign_i, sign_q = timing.code_lines(code)
        signs = [level / vdd for level in levels[:2]]
        wanted = f"signs {sign_i}{sign_q}, {units} units on B"
        if any(abs(sign - want) > 0.1 for sign, want in zip(signs, (sign_i, sign_q))) \
                or abs(levels[2] - units) > 0.1 or abs(levels[3] - (64 - units)) > 0.1:
            raise MeasurementError(
                f"the logic has not acted at {when * 1e9:.3f} ns: code {code} needs {wanted}, the lines hold "
                f"signs {signs[0]:.2f} {signs[1]:.2f}, {levels[2]:.2f} units on B and {levels[3]:.2f} on A")
    return len(checks)


def carrier(wave, vdd, start, stop):
    """The output's fundamental, duty and rising-edge phase over the whole periods from start to stop."""
    return phase.fundamental(wave["time"], wave[OUT], vdd / 2, start, stop)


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
    wave = phase.read_wrdata(folder / "chain.txt", [OUT, Q_P, Q_N, *LINES])
    divider_state(wave)
    slot_end = [timing.edge(timing.FIRST_SAMPLE + 2 + slot, timing.CHAIN_PERIOD) for slot in range(32)]
    logic_acted(wave, vdd, [(stop - 0.1e-9, timing.chain_code(32 * segment + slot))
                            for slot, stop in enumerate(slot_end)])
    reads, codes, swings = [], [], []
    for slot, stop in enumerate(slot_end):
        try:
            reads.append(carrier(wave, vdd, stop - SLOT_WINDOW, stop))
        except MeasurementError as error:
            raise MeasurementError(f"slot {slot}: {error}") from None
        codes.append(timing.chain_code(32 * segment + slot))
        swings.append(swing_pct(wave, vdd, stop - 1e-9, stop))
    deviation = phase.deviations([read.phase_deg for read in reads], codes) / LSB_DEG
    rising_deviation = phase.deviations([read.rising_deg for read in reads], codes) / LSB_DEG
    for slot, (code, read, error, rising_error, swing) in enumerate(
            zip(codes, reads, deviation, rising_deviation, swings)):
        print(f"slot {slot:2d} code {code:3d} {read} error {error:+.3f} LSB "
              f"(rising edge {rising_error:+.3f} LSB) swing {swing:.1f} %")
    print(f"rising-edge phase error {np.max(np.abs(rising_deviation)):.4f} LSB, not judged")
    print(f"phase_error_lsb = {np.max(np.abs(deviation)):.4f}")
    print(f"swing_pct = {min(swings):.3f}")


def held_carrier(wave, vdd, window=PHASE_WINDOW):
    """The carrier over the last window of a held-code run."""
    divider_state(wave)
    stop = wave["time"][-1]
    return carrier(wave, vdd, stop - window, stop)


def held_rising(wave, vdd, window=PHASE_WINDOW):
    """Circular mean phase of the rising edges in the last window of a held-code run."""
    divider_state(wave)
    stop = wave["time"][-1]
    edges = rising(wave, vdd, start=stop - window)
    if len(edges) < 2:
        raise MeasurementError(f"too few rising edges in the last {window * 1e9:.1f} ns")
    return phase.circular_mean([phase.edge_phase(time) for time in edges]) % 360.0


def dnl(folder, vdd, codes=range(33)):
    reads = []
    for code in codes:
        try:
            reads.append(held_carrier(phase.read_wrdata(folder / f"dnl_{code}.txt", [OUT, Q_P, Q_N]), vdd))
        except MeasurementError as error:
            raise MeasurementError(f"code {code}: {error}") from None
    phases = [read.phase_deg for read in reads]
    risings = [read.rising_deg for read in reads]
    steps = phase.wrap(np.diff(phases)) / LSB_DEG
    rising_steps = phase.wrap(np.diff(risings)) / LSB_DEG
    for code, read, step, rising_step in zip(codes, reads, [np.nan, *steps], [np.nan, *rising_steps]):
        print(f"code {code:3d} {read} step {step:+.3f} LSB (rising edge {rising_step:+.3f} LSB)")
    print(f"rising-edge dnl {phase.dnl_lsb(risings):.4f} LSB, not judged")
    print(f"dnl_lsb = {phase.dnl_lsb(phases):.4f}")


def settling(folder, vdd):
    wave = phase.read_wrdata(folder / "settling.txt", [OUT, Q_P, Q_N, *LINES])
    divider_state(wave)
    hold, codes = timing.SETTLING_HOLD, timing.SETTLING_CODES
    logic_acted(wave, vdd, [(timing.edge(timing.FIRST_SAMPLE + hold * (index + 1), timing.UPDATE_PERIOD) - 0.1e-9, code)
                            for index, code in enumerate(codes)])
    times = []
    for index in range(1, len(codes)):
        if (codes[index - 1], codes[index]) not in timing.SETTLING_STEPS:
            print(f"step {codes[index - 1]:3d} to {codes[index]:3d} leads in to the next step and is not judged")
            continue
        start = timing.edge(timing.FIRST_SAMPLE + hold * index, timing.UPDATE_PERIOD)
        stop = timing.edge(timing.FIRST_SAMPLE + hold * (index + 1), timing.UPDATE_PERIOD)
        edges = {"rising": rising(wave, vdd, start=start, stop=stop),
                 "falling": falling(wave, vdd, start=start, stop=stop)}
        try:
            settle = phase.settle_time(edges, start, LSB_DEG / 360.0 * phase.CARRIER_PERIOD)
            print(f"step {codes[index - 1]:3d} to {codes[index]:3d} settles in {settle * 1e9:.3f} ns")
        except MeasurementError as error:
            # A carrier that is lost or still moving has not settled within its hold.
            settle = stop - start
            print(f"step {codes[index - 1]:3d} to {codes[index]:3d} has not settled within "
                  f"{settle * 1e9:.3f} ns ({error})")
        times.append(settle)
    if len(times) != len(timing.SETTLING_STEPS):
        raise MeasurementError("the code sequence does not hold every judged step")
    print(f"settle_ns = {max(times) * 1e9:.4f}")


def power(folder, vdd):
    wave = phase.read_wrdata(folder / "power.txt", LINES)
    codes = timing.POWER_CODES
    checks = [(timing.edge(timing.FIRST_SAMPLE + index + 1, timing.UPDATE_PERIOD) - 0.1e-9, code)
              for index, code in enumerate(codes)]
    checked = logic_acted(wave, vdd, [(when, code) for when, code in checks if when < timing.POWER_STOP])
    print(f"logic_checks = {checked}")


def startup(folder, vdd, code, hold=START_HOLD):
    """Time from the start of the ramp to the first edge after which the carrier
    holds its phase within 1 LSB of the settled run (modulo 180 degrees) at
    full swing, for at least hold."""
    settled = phase.read_wrdata(folder / "startup_settled.txt", [OUT, Q_P, Q_N, *LINES])
    stop = settled["time"][-1]
    logic_acted(settled, vdd, [(stop, code)])
    target = 2 * held_rising(settled, vdd, window=1.2e-9)
    # modulo 180 degrees: a supply ramp may leave the divider in either state
    ramp = phase.read_wrdata(folder / "startup_ramp.txt", [OUT, *LINES])
    logic_acted(ramp, vdd, [(ramp["time"][-1], code)])
    edges = rising(ramp, vdd)
    good = []
    for time in edges:
        error = phase.wrap(2 * phase.edge_phase(time) - target) / 2
        full = swing_pct(ramp, vdd, time - phase.CARRIER_PERIOD / 2, time + phase.CARRIER_PERIOD / 2) >= 80.0
        good.append(abs(error) <= LSB_DEG and full)
    bad = [index for index, ok in enumerate(good) if not ok]
    first = bad[-1] + 1 if bad else 0
    if first >= len(edges) or edges[-1] - edges[first] < hold - phase.CARRIER_PERIOD:
        raise MeasurementError(f"the carrier had not started and held for {hold * 1e9:.0f} ns "
                               f"by the end of the run at {ramp['time'][-1] * 1e9:.1f} ns")
    print(f"start_ns = {edges[first] * 1e9:.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["chain", "settling", "power"])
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
            {"settling": settling, "power": power}[args.bench](folder, args.vdd)
    except MeasurementError as error:
        sys.exit(f"{args.bench}: {error}")


if __name__ == "__main__":
    main()
