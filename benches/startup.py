#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# startup.py : start-up time from a supply ramp, logic in the loop
# ---------------------------------------------------------------------------
"""Runs a settled reference and a supply ramp of the whole IP with its logic,
each in an ngspice process of its own because d_cosim's logic runs once per
process, and prints start_ns."""

import os
import sys
from pathlib import Path

import command
import post
from phase import MeasurementError

HERE = Path(__file__).resolve().parent
CODE = 21
SETTLED_STOP = 5e-9
RAMP_STOP = 75e-9


def deck(header, netlist, ramp):
    """The settled run holds the divider state from its operating point; the ramp starts from 0 V."""
    if ramp:
        supply = ["* vdd rises from 0 V in 10 ns and reset is released at 90% of vdd",
                  "vvdd vdd 0 pwl(0 0 10n {vdd})",
                  "vrst_n rst_n 0 pwl(0 0 9n 0 9.05n {vdd})",
                  "vupd_clk upd_clk 0 pulse(0 {vdd} 0.175n 50p 50p 1.95n 4n)",
                  ".param held=0"]
        stop, saves = RAMP_STOP, "v(out) v(sign_i) v(sign_q) v(units_b) v(units_a)"
    else:
        supply = ["vvdd vdd 0 {vdd}", command.inlined(HERE / "stimulus" / "quick_clock.inc")]
        stop, saves = SETTLED_STOP, "v(out) v(xdut.qp) v(xdut.qn) v(sign_i) v(sign_q) v(units_b) v(units_a)"
    name = "startup_ramp" if ramp else "startup_settled"
    return "\n".join([
        f"* {name} at {os.environ.get('SIGNOFF_CORNER', '')}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        ".param trim=4",
        command.inlined(HERE / "ingrot_ip.inc"),
        command.inlined(HERE / "ingrot_logic.inc"),
        command.inlined(HERE / "divider_state.inc"),
        *supply,
        "vtrim0 trim0 0 {vdd*bit(trim,0)}",
        "vtrim1 trim1 0 {vdd*bit(trim,1)}",
        "vtrim2 trim2 0 {vdd*bit(trim,2)}",
        *(f"vcode{bit} code{bit} 0 {{{(CODE >> bit) & 1}*vdd}}" for bit in range(7)),
        ".option method=trap reltol=1e-3",
        f".save {saves}",
        f".tran 2p {stop} 0 6p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set xtrtol=7",
        "run",
        f"wrdata {name}.txt {saves}",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def main():
    folder, vdd, header, netlist = command.corner("startup")
    for ramp in (False, True):
        command.run(folder, f"startup_{'ramp' if ramp else 'settled'}.sp", deck(header, netlist, ramp), "startup")
    try:
        post.startup(folder, vdd, CODE)
    except MeasurementError as error:
        raise SystemExit(f"startup: {error}") from None


if __name__ == "__main__":
    sys.exit(main())
