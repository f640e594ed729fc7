#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dnl.py : phase DNL over one quadrant from held-code runs
# ---------------------------------------------------------------------------
"""Runs codes 0 to 32 of benches/dnl.sp in three ngspice processes side by
side, one thread each, so that no run of the bench exceeds its time limit,
and prints dnl_lsb."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import command
import post
from phase import MeasurementError

HERE = Path(__file__).resolve().parent
PARTS = ((0, 10), (11, 21), (22, 32))


def deck(header, netlist, first, last):
    body = command.inlined(HERE / "dnl.sp").split("\n", 1)[1]
    body = body.replace("let code = 0\nwhile code <= 32\n", f"let code = {first}\nwhile code <= {last}\n")
    if f"while code <= {last}\n" not in body:
        raise SystemExit("dnl: benches/dnl.sp no longer holds the code loop that dnl.py splits")
    return "\n".join([
        f"* dnl codes {first} to {last} at {os.environ.get('SIGNOFF_CORNER', '')}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        body,
        ".end",
    ]) + "\n"


def main():
    folder, vdd, header, netlist = command.corner("dnl")
    with ThreadPoolExecutor(max_workers=len(PARTS)) as pool:
        runs = [pool.submit(command.run, folder, f"dnl_{first}_{last}.sp", deck(header, netlist, first, last), "dnl")
                for first, last in PARTS]
        for run in runs:
            run.result()
    try:
        post.dnl(folder, vdd)
    except MeasurementError as error:
        raise SystemExit(f"dnl: {error}") from None


if __name__ == "__main__":
    sys.exit(main())
