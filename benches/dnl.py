#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dnl.py : phase DNL over one quadrant from held-code runs
# ---------------------------------------------------------------------------
"""Runs codes 0 to 32 of benches/dnl.sp in one ngspice process and prints dnl_lsb."""

import os
import sys
from pathlib import Path

import command
import post
from phase import MeasurementError

HERE = Path(__file__).resolve().parent


def deck(header, netlist):
    return "\n".join([
        f"* dnl at {os.environ.get('SIGNOFF_CORNER', '')}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        command.inlined(HERE / "dnl.sp").split("\n", 1)[1],
        ".end",
    ]) + "\n"


def main():
    folder, vdd, header, netlist = command.corner("dnl")
    command.run(folder, "dnl.sp", deck(header, netlist), "dnl")
    try:
        post.dnl(folder, vdd)
    except MeasurementError as error:
        raise SystemExit(f"dnl: {error}") from None


if __name__ == "__main__":
    sys.exit(main())
