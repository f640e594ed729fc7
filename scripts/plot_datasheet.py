#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_datasheet.py : typical performance curves of the datasheet
# ---------------------------------------------------------------------------
"""Plots the phase DNL of a dnl run and the carrier's settling in a settling
run, each titled with its bench, corner, date and commit."""

import argparse
import datetime
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import phase  # noqa: E402
import timing  # noqa: E402
from phase import LSB_DEG, MeasurementError  # noqa: E402

OUT = "v(out)"
DNL_LIMIT = 0.8
DNL_STRETCH = 0.5
SETTLE_LIMIT_NS = 3.3
SETTLE_SPAN_NS = 5.0
# each step's final phase is the mean of its last four rising edges, as the bench takes it
FINAL_EDGES = 4

# a code line of post.dnl: code, phase, duty, rising edge, step, rising-edge step
CODE_LINE = re.compile(r"code\s+(\d+) phase\s+(\S+) deg duty\s+(\S+) % rising edge\s+(\S+) deg "
                       r"step\s+(\S+) LSB \(rising edge\s+(\S+) LSB\)$")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)
VDD_LINE = re.compile(r"(?m)^\.param\s+vdd\s*=\s*(\S+)\s*$")


class InputError(Exception):
    """An input file is missing or cannot be read."""


# Readers

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{what}: '{text}' is not a number") from None
    return value


def read_figure(text, name, path):
    values = [value for key, value in FIGURE_LINE.findall(text) if key == name]
    if len(values) != 1:
        raise InputError(f"{path}: {len(values)} lines '{name} = ...' where one is needed")
    return number(values[0], f"{path}: {name}")


def read_dnl_log(path):
    """Codes 0 to 32 of a dnl run's log: phase and duty per code, steps and DNL in LSB."""
    text = read_text(path)
    rows = {}
    for line in text.splitlines():
        if not line.startswith("code "):
            continue
        match = CODE_LINE.fullmatch(line.strip())
        if not match:
            raise InputError(f"{path}: cannot parse '{line.strip()}'")
        code = int(match[1])
        if code in rows:
            raise InputError(f"{path}: code {code} appears twice")
        rows[code] = [number(value, f"{path}: code {code}") for value in match.groups()[1:]]
    if sorted(rows) != list(range(33)):
        raise InputError(f"{path}: holds {len(rows)} of the codes 0 to 32")
    phases, duties, _, steps, _ = (np.array(column) for column in zip(*(rows[code] for code in range(33))))
    steps = steps[1:]
    if not np.all(np.isfinite(phases)) or not np.all(np.isfinite(steps)) or not np.all(np.isfinite(duties)):
        raise InputError(f"{path}: a phase, duty or step is not finite")
    dnl = steps - 1.0
    printed = read_figure(text, "dnl_lsb", path)
    if abs(np.max(np.abs(dnl)) - printed) > 2e-3:
        raise InputError(f"{path}: the steps give a DNL of {np.max(np.abs(dnl)):.4f} LSB, "
                         f"the log prints {printed:.4f}")
    return {"phase_deg": phases, "duty_pct": duties, "step_lsb": steps, "dnl_lsb": dnl, "worst_lsb": printed}


def read_vdd(path):
    """The supply of a run's deck, from its .param vdd lines, which must agree."""
    values = {number(value, f"{path}: vdd") for value in VDD_LINE.findall(read_text(path))}
    if len(values) != 1:
        raise InputError(f"{path}: {len(values)} values of .param vdd where one is needed")
    return values.pop()


def read_settling(path, vdd):
    """Rising-edge phase against time after the sampling edge for each judged step of a settling run.

    Each edge's error is its distance, in LSB and modulo the carrier period,
    from the final phase of its step.
    """
    try:
        wave = phase.read_wrdata(path, [OUT])
    except MeasurementError as error:
        raise InputError(str(error)) from None
    hold, codes = timing.SETTLING_HOLD, timing.SETTLING_CODES
    steps = []
    for index in range(1, len(codes)):
        if (codes[index - 1], codes[index]) not in timing.SETTLING_STEPS:
            continue
        start = timing.edge(timing.FIRST_SAMPLE + hold * index, timing.UPDATE_PERIOD)
        stop = timing.edge(timing.FIRST_SAMPLE + hold * (index + 1), timing.UPDATE_PERIOD)
        edges = phase.crossings(wave["time"], wave[OUT], vdd / 2, True, start=start, stop=stop)
        if len(edges) <= FINAL_EDGES:
            raise InputError(f"{path}: {len(edges)} rising edges after the step from code "
                             f"{codes[index - 1]} to {codes[index]}")
        turns = np.exp(2j * np.pi * edges / phase.CARRIER_PERIOD)
        final = np.angle(np.mean(turns[-FINAL_EDGES:])) / (2 * np.pi) * phase.CARRIER_PERIOD
        late = (edges - final + phase.CARRIER_PERIOD / 2) % phase.CARRIER_PERIOD - phase.CARRIER_PERIOD / 2
        steps.append({"from": codes[index - 1], "to": codes[index],
                      "time_ns": (edges - start) * 1e9,
                      "error_lsb": late / phase.CARRIER_PERIOD * 360.0 / LSB_DEG})
    if len(steps) != len(timing.SETTLING_STEPS):
        raise InputError(f"{path}: the code sequence does not hold every judged step")
    return steps


# Run names

def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise InputError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
    return done.stdout.strip()


def run_name(bench, folder, log):
    """Bench, corner, date of the run's log and the work tree's commit."""
    made = Path(log).stat().st_mtime
    stamp = datetime.datetime.fromtimestamp(made)
    commit = git("rev-parse", "--short", "HEAD")
    # The title names the commit checked out now, so a run older than it is refused
    if float(git("log", "-1", "--format=%ct")) > made:
        raise InputError(f"{log} predates commit {commit}; rerun the {bench} bench (make datasheet)")
    if git("status", "--porcelain"):
        commit += " with local changes"
    return f"{bench} bench, {Path(folder).name}, {stamp:%Y-%m-%d %H:%M}, {commit}"


# Plots

def finish(figure, panels, output):
    for axes in panels:
        axes.grid(linewidth=0.3)
        axes.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def plot_dnl(dnl, title, output):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    steps = np.arange(len(dnl["dnl_lsb"]))
    top.bar(steps + 0.5, dnl["dnl_lsb"], width=0.6)
    for level, style in ((DNL_LIMIT, "-"), (DNL_STRETCH, ":")):
        top.axhline(level, color="red", linewidth=0.7, linestyle=style)
        top.axhline(-level, color="red", linewidth=0.7, linestyle=style)
    top.set_ylim(-1.0, 1.0)
    top.set_ylabel("DNL (LSB)")
    top.set_title(f"{title}\nworst {dnl['worst_lsb']:.3f} LSB, limit 0.8 (stretch 0.5)", fontsize=8)
    bottom.plot(np.arange(33), dnl["duty_pct"], ".-", markersize=3, linewidth=0.7)
    bottom.set_ylabel("duty (%)")
    bottom.set_xlabel("code")
    bottom.set_xlim(-0.5, 32.5)
    finish(figure, (top, bottom), output)


def plot_settling(steps, title, output):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True)
    for step in steps:
        label = f"{step['from']} to {step['to']}"
        top.plot(step["time_ns"], step["error_lsb"], ".-", markersize=2, linewidth=0.6, label=label)
        bottom.plot(step["time_ns"], step["error_lsb"], ".-", markersize=2, linewidth=0.6)
    top.set_ylim(-66, 66)
    top.set_yticks([-64, -32, 0, 32, 64])
    top.set_ylabel("error (LSB)")
    top.legend(title="code step", title_fontsize=6, fontsize=6, ncol=3, loc="lower right")
    top.set_title(title, fontsize=8)
    bottom.axhspan(-1, 1, color="green", alpha=0.12, linewidth=0)
    bottom.axvline(SETTLE_LIMIT_NS, color="red", linewidth=0.7)
    bottom.set_ylim(-3, 3)
    bottom.set_xlim(0, SETTLE_SPAN_NS)
    bottom.set_ylabel("error (LSB)")
    bottom.set_xlabel("time after the sampling edge of upd_clk (ns)")
    finish(figure, (top, bottom), output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dnl", type=Path, default=ROOT / "build/signoff/datasheet_dnl/spec/dnl/tt")
    parser.add_argument("--settling", type=Path,
                        default=ROOT / "build/signoff/datasheet_settling/spec/settling/tt")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()

    try:
        dnl_log = arguments.dnl / "command.log"
        dnl = read_dnl_log(dnl_log)
        dnl_title = run_name("dnl", arguments.dnl, dnl_log)

        settling_file = arguments.settling / "settling.txt"
        steps = read_settling(settling_file, read_vdd(arguments.settling / "run.sp"))
        settling_title = run_name("settling", arguments.settling, settling_file)
    except InputError as error:
        sys.exit(f"plot_datasheet.py: {error}")

    plot_dnl(dnl, dnl_title, arguments.out / "datasheet_dnl.png")
    plot_settling(steps, settling_title, arguments.out / "datasheet_settling.png")
    print(f"dnl: {dnl_title}, worst {dnl['worst_lsb']:.4f} LSB, duty {dnl['duty_pct'].min():.1f} "
          f"to {dnl['duty_pct'].max():.1f} %")
    for step in steps:
        outside = np.nonzero(np.abs(step["error_lsb"]) > 1.0)[0]
        if len(outside) and outside[-1] == len(step["time_ns"]) - 1:
            print(f"settling: {step['from']:3d} to {step['to']:3d}, last rising edge still outside 1 LSB")
            continue
        first = step["time_ns"][outside[-1] + 1] if len(outside) else step["time_ns"][0]
        print(f"settling: {step['from']:3d} to {step['to']:3d}, rising edges within 1 LSB from {first:.3f} ns")
    print(f"settling: {settling_title}")


if __name__ == "__main__":
    main()
