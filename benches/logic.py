#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py : Icarus bench and reset test of the logic
# ---------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import table  # noqa: E402

TESTBENCHES = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "ingrot_ctrl.sv"

SEED = 7
RANDOM_CODES = 4096
RESET_EDGES = 400
RESETS = 4
LINES = 2 + 64 + 64              # sign_i, sign_q, therm, therm_n
CTRL_CHECKS_PER_VECTOR = 2       # after the sampling edge, after the next launch
RESET_CHECKS_PER_EDGE = 5
RESET_CHECKS_PER_RESET = 2       # after rst_n falls and after it rises
TIMEOUT = 300

CTRL_LINE = re.compile(r"^ctrl_tb vectors (\d+) checks (\d+) mismatches (\d+)$", re.M)
RESET_LINE = re.compile(r"^reset_tb edges (\d+) resets (\d+) checks (\d+) "
                        r"unknown_outputs (\d+) mismatches (\d+)$", re.M)


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Vectors
# ---------------------------------------------------------------------------

def codes():
    """Every code in order, then a fixed random sequence."""
    sequence = np.random.default_rng(SEED).integers(0, 128, RANDOM_CODES)
    return list(range(128)) + [int(code) for code in sequence]


def write_vectors(path, sequence):
    lines = ["// code, units on B, sign_i, sign_q of the model's table; written by benches/logic.py"]
    for code in sequence:
        units, sign_i, sign_q = table.code_lines(code)
        lines.append(f"{code:02x}{units:02x}{sign_i:x}{sign_q:x}")
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Icarus
# ---------------------------------------------------------------------------

def compile_testbench(name, rtl, folder):
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), str(TESTBENCHES / f"{name}.sv"), str(rtl)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"iverilog on {name}: {error}") from None
    if done.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog on {name} failed ({done.returncode}):\n{done.stdout}{done.stderr}")
    return image


def simulate(image, plusargs, folder):
    command = ["vvp", "-n", str(image)] + [f"+{name}={value}" for name, value in plusargs.items()]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"vvp on {image.name}: {error}") from None
    (folder / f"{image.stem}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp on {image.name} failed ({done.returncode}):\n{done.stdout}{done.stderr}")
    return done.stdout


# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

def one_line(pattern, text, name):
    found = pattern.findall(text)
    if len(found) != 1:
        raise BenchError(f"{name}: expected one result line, found {len(found)}:\n{text}")
    return [int(value) for value in found[0]]


def ctrl_result(text, vectors):
    """Mismatches of the bench, once it has checked every line of every vector."""
    count, checks, mismatches = one_line(CTRL_LINE, text, "ctrl_tb")
    expected = vectors * CTRL_CHECKS_PER_VECTOR * LINES
    if count != vectors or checks != expected:
        raise BenchError(f"ctrl_tb ran {count} vectors and {checks} line checks, "
                         f"not {vectors} and {expected}")
    return mismatches


def reset_result(text, edges):
    """Unknown outputs and mismatches of the reset test, once it has run in full."""
    count, resets, checks, unknown, mismatches = one_line(RESET_LINE, text, "reset_tb")
    expected = (edges * RESET_CHECKS_PER_EDGE + RESETS * RESET_CHECKS_PER_RESET) * LINES
    if count != edges or resets != RESETS or checks != expected:
        raise BenchError(f"reset_tb ran {count} edges, {resets} resets and {checks} line checks, "
                         f"not {edges}, {RESETS} and {expected}")
    return unknown, mismatches


def run(rtl, folder):
    folder.mkdir(parents=True, exist_ok=True)
    sequence = codes()
    vectors = folder / "logic_vectors.hex"
    write_vectors(vectors, sequence)
    plusargs = {"vectors": vectors.name, "count": len(sequence)}

    ctrl = simulate(compile_testbench("ctrl_tb", rtl, folder), plusargs, folder)
    ctrl_mismatches = ctrl_result(ctrl, len(sequence))

    reset = simulate(compile_testbench("reset_tb", rtl, folder), {**plusargs, "edges": RESET_EDGES}, folder)
    unknown, reset_mismatches = reset_result(reset, RESET_EDGES)

    return {"vectors": len(sequence), "ctrl_mismatches": ctrl_mismatches,
            "reset_mismatches": reset_mismatches, "mismatches": ctrl_mismatches + reset_mismatches,
            "unknown_outputs": unknown}


def main(arguments=None):
    options = argparse.ArgumentParser(description="Icarus bench and reset test of the logic")
    options.add_argument("--rtl", type=Path, default=RTL)
    options = options.parse_args(arguments)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        result = run(options.rtl.resolve(), Path(folder).resolve())
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"logic: {result['vectors']} codes (every code, then {RANDOM_CODES} at seed {SEED}), "
          f"{result['ctrl_mismatches']} differing lines")
    print(f"logic: reset test over {RESET_EDGES} edges and {RESETS} resets, "
          f"{result['reset_mismatches']} differing lines")
    print(f"mismatches = {result['mismatches']}")
    print(f"unknown_outputs = {result['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
