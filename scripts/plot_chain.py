#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_chain.py : phase and phase error against code from chain runs
# ---------------------------------------------------------------------------
"""Reads the post logs of chain runs (one folder a segment) and plots the
measured phase and its error against code."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

# a slot line of post.chain: code, phase, duty, rising edge, error, rising-edge error, swing
SLOT = re.compile(r"^slot\s+\d+ code\s+(\d+) phase\s+(\S+) deg duty\s+(\S+) % rising edge\s+(\S+) deg "
                  r"error\s+(\S+) LSB \(rising edge\s+(\S+) LSB\) swing\s+(\S+) %", re.M)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_chain.py RUN_FOLDER OUTPUT.png TITLE")
    folder, output, title = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    rows = []
    for log in sorted(folder.glob("*/post.log")):
        rows += [(int(code), float(degrees), float(error))
                 for code, degrees, _, _, error, _, _ in SLOT.findall(log.read_text())]
    codes = sorted({row[0] for row in rows})
    if codes != list(range(128)):
        sys.exit(f"plot_chain.py: {folder} holds {len(codes)} of the 128 codes")
    rows.sort()
    code, degrees, error = (np.array(column) for column in zip(*rows))
    unwrapped = np.unwrap(np.radians(degrees)) * 180 / np.pi
    unwrapped -= unwrapped[0]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    top.plot(code, unwrapped, ".", markersize=3, label="measured")
    top.plot(code, code * 360 / 128, "-", linewidth=0.8, label="code x 2.8125 deg")
    top.set_ylabel("phase (deg)")
    top.legend(loc="upper left")
    top.set_title(title, fontsize=9)
    bottom.plot(code, error, ".-", markersize=3, linewidth=0.6)
    bottom.axhline(1.5, color="red", linewidth=0.6)
    bottom.axhline(-1.5, color="red", linewidth=0.6)
    bottom.set_xlabel("code")
    bottom.set_ylabel("error (LSB)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main()
