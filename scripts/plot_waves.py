#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_waves.py : waveforms of a chain run, to read by eye
# ---------------------------------------------------------------------------
"""Plots the latch nodes, selector outputs, pair gates, summing node and
output over a time window, from a wrdata file of a chain run that saved them
(the chain deck saves only what its figures need, so a run to be read by eye
adds these nodes to its .save and wrdata lines)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import phase  # noqa: E402

GROUPS = [("latch I", ["v(xdut.ip)", "v(xdut.in)"]),
          ("selector A", ["v(xdut.ap)", "v(xdut.an)"]),
          ("pair A gates", ["v(xdut.xinterp.gap)", "v(xdut.xinterp.gan)"]),
          ("summing node", ["v(xdut.sum_p)", "v(xdut.sum_n)"]),
          ("output", ["v(out)"])]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves")
    parser.add_argument("output")
    parser.add_argument("--start", type=float, required=True, help="ns")
    parser.add_argument("--stop", type=float, required=True, help="ns")
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    names = [name for _, group in GROUPS for name in group]
    wave = phase.read_wrdata(args.waves, names)
    inside = (wave["time"] >= args.start * 1e-9) & (wave["time"] <= args.stop * 1e-9)
    figure, axes = plt.subplots(len(GROUPS), 1, figsize=(8, 9), sharex=True)
    for axis, (label, group) in zip(axes, GROUPS):
        for name in group:
            axis.plot(wave["time"][inside] * 1e9, wave[name][inside], label=name[2:-1].replace("xdut.", ""))
        axis.set_ylabel(f"{label} (V)")
        axis.legend(loc="upper right", fontsize=7)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title(args.title)
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)


if __name__ == "__main__":
    main()
