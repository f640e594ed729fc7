#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# core.py : phase DNL of the interpolator's summing node
# ---------------------------------------------------------------------------
"""Runs codes 0 to 32 of the dnl bench's circuit in one ngspice process, with
the interpolator from SIGNOFF_NETLIST and its neighbours from their
schematics, and prints dnl_lsb of the summing node against the divider's I
output."""

import os
import sys
from pathlib import Path

import numpy as np

import command
import phase
import post
import timing
from phase import LSB_DEG, MeasurementError

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent

# The divider, selector, buffer and bias are no cells of the core's own
# configuration, so their schematic netlists are included by the deck.
NEIGHBOURS = ["ingrot_div2", "ingrot_sel", "ingrot_buf", "ingrot_bias"]

CODES = range(33)
# The summing node settles ahead of the buffer, so a held code runs 2 ns
# against the dnl bench's 3.5 ns. Against 8 ns runs its steps moved by at
# most 0.010 LSB at tt and 0.012 LSB at ss_cold.
STOP = 2.0e-9
WINDOW = 0.8e-9

SUM_P, SUM_N = "v(xdut.sum_p)", "v(xdut.sum_n)"
# I is taken ahead of the selector, whose sign_i flips ap and an at code 32
INPUT_P, INPUT_N = "v(xdut.ip)", "v(xdut.in)"
COLUMNS = [SUM_P, SUM_N, INPUT_P, INPUT_N, post.Q_P, post.Q_N]


# Deck

def circuit():
    """The dnl bench's circuit, supply, trim and options, up to its saves."""
    body = command.inlined(HERE / "dnl.sp").split("\n", 1)[1]
    setup, found, _ = body.partition("\n.save")
    if not found:
        raise SystemExit("core: benches/dnl.sp has no .save line after its circuit")
    return setup


def held_runs(codes, saves, name):
    """Control lines that run each code from its own operating point and write NAME_CODE.txt."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        lines += [f"alterparam code = {code}", "reset", "run", f"wrdata {name}_{code}.txt {saves}"]
    return lines + ["quit", ".endc", ".end"]


def deck(header, netlist, codes=CODES, stop=STOP):
    saves = " ".join(COLUMNS)
    return "\n".join([
        f"* core at {os.environ.get('SIGNOFF_CORNER', '')}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *(f'.include "{ROOT / "build" / "xschem" / cell}.sub"' for cell in NEIGHBOURS),
        circuit(),
        f".save {saves}",
        f".tran 2p {stop} 0 4p",
        *held_runs(codes, saves, "core"),
    ]) + "\n"


# Measurement

def summing_phase(wave, window=WINDOW):
    """Phase in degrees of the summing node's rising zero crossings against
    those of the divider's I output (ip - in), both in the last window of a
    held run."""
    post.divider_state(wave)
    time = wave["time"]
    start = time[-1] - window
    summed = phase.crossings(time, wave[SUM_P] - wave[SUM_N], 0.0, True, start=start)
    inputs = phase.crossings(time, wave[INPUT_P] - wave[INPUT_N], 0.0, True, start=start)
    if len(summed) < 2 or len(inputs) < 2:
        raise MeasurementError(f"too few zero crossings in the last {window * 1e9:.1f} ns")
    summed_deg = phase.circular_mean([phase.edge_phase(edge) for edge in summed])
    input_deg = phase.circular_mean([phase.edge_phase(edge) for edge in inputs])
    return (summed_deg - input_deg) % 360.0


def held_phases(folder, codes=CODES):
    measured = []
    for code in codes:
        try:
            measured.append(summing_phase(phase.read_wrdata(folder / f"core_{code}.txt", COLUMNS)))
        except MeasurementError as error:
            raise MeasurementError(f"code {code}: {error}") from None
    return measured


def dnl(folder, codes=CODES):
    measured = held_phases(folder, codes)
    errors = phase.wrap(np.diff(measured)) / LSB_DEG - 1.0
    print(" code  units  phase (deg)  step error (LSB)")
    for index, code in enumerate(codes):
        step = f"{errors[index - 1]:+17.3f}" if index else ""
        print(f"{code:5d}  {timing.code_lines(code)[0]:5d}  {measured[index]:11.3f}  {step}")
    print(f"dnl_lsb = {phase.dnl_lsb(measured):.4f}")


def main():
    folder, _, header, netlist = command.corner("core")
    command.run(folder, "core.sp", deck(header, netlist), "core")
    try:
        dnl(folder)
    except MeasurementError as error:
        raise SystemExit(f"core: {error}") from None


if __name__ == "__main__":
    sys.exit(main())
