# ---------------------------------------------------------------------------
# test_model.py : ideal phase model and the decoder table
# ---------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import timing  # noqa: E402
from model import ideal, table  # noqa: E402

LSB = 2.8125


# ---------------------------------------------------------------------------
# Table and quadrant mapping
# ---------------------------------------------------------------------------

def test_table_equals_the_benches_code_lines():
    for code in range(128):
        assert table.code_lines(code) == timing.code_lines(code), f"code {code}"
    assert table.arctan_table() == timing.arctan_table()


def test_table_at_other_sizes():
    assert table.arctan_table(6)[32] == 32
    assert table.arctan_table(5, 128)[16] == 64
    assert table.linear_table(6) == list(range(64))
    assert table.linear_table(5) == list(range(0, 64, 2))


def test_every_code_lands_on_its_phase():
    phases = np.array([ideal.code_phase(code) for code in range(128)])
    error = (phases - np.arange(128) * LSB + 180.0) % 360.0 - 180.0
    assert np.max(np.abs(error)) < 0.3 * LSB
    assert ideal.code_phase(32) == pytest.approx(90.0)
    assert ideal.code_phase(64) == pytest.approx(180.0)
    assert ideal.code_phase(96) == pytest.approx(270.0)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_linear_weights_bow_by_1_44_lsb():
    result = ideal.figures(90.0, 5, 64, "linear")
    bow = (math.degrees(math.atan(8 / 24)) - 8 * LSB) / LSB
    assert bow == pytest.approx(-1.4454, abs=1e-4)
    assert result["inl_lsb"] == pytest.approx(abs(bow), abs=1e-6)
    assert result["inl_code"] == 8
    first = math.degrees(math.atan(1 / 31)) / LSB - 1
    assert result["dnl_lsb"] == pytest.approx(abs(first), abs=1e-6)
    assert result["dnl_code"] == 0
    assert result["span_deg"] == pytest.approx(90.0)


def test_linear_weights_lag_less_than_ideal_below_the_middle():
    phases = ideal.quadrant_phase(90.0, 5, 64, "linear")
    dnl, inl = ideal.linearity(phases, LSB)
    assert inl[8] < -1.4 and inl[24] > 1.4
    assert inl[0] == pytest.approx(0.0) and inl[16] == pytest.approx(0.0, abs=1e-9)


def test_table_weights_leave_below_0_3_lsb():
    result = ideal.figures(90.0, 5, 64, "table")
    assert 0.2 < result["inl_lsb"] < 0.3
    assert ideal.figures(90.0, 7, 1024, "table")["inl_lsb"] < 0.3


def test_other_angle_halves_at_the_middle_code():
    phases = ideal.quadrant_phase(80.0, 5, 64, "linear")
    assert phases[16] == pytest.approx(40.0)
    assert phases[-1] == pytest.approx(80.0)
    dnl, inl = ideal.linearity(phases, LSB)
    assert np.mean(dnl) == pytest.approx(80.0 / 90.0 - 1.0)
    assert inl[-1] == pytest.approx(0.0, abs=1e-9)


# ---------------------------------------------------------------------------
# Worst value and linearity
# ---------------------------------------------------------------------------

def test_worst_picks_the_largest_magnitude_in_either_order():
    assert ideal.worst([-0.3, 0.6]) == (1, pytest.approx(0.6))
    assert ideal.worst([0.6, -0.3]) == (0, pytest.approx(0.6))
    assert ideal.worst([0.3, -0.6]) == (1, pytest.approx(0.6))
    assert ideal.worst([-0.6, 0.3]) == (0, pytest.approx(0.6))


def test_linearity_of_a_known_staircase():
    dnl, inl = ideal.linearity([0.0, 0.5, 2.5, 3.0], 1.0)
    assert dnl == pytest.approx([-0.5, 1.0, -0.5])
    assert inl == pytest.approx([0.0, -0.5, 0.5, 0.0])
    dnl, inl = ideal.linearity([0.0, 2.0, 2.5, 3.0], 0.5)
    assert dnl == pytest.approx([3.0, 0.0, 0.0])
    assert inl == pytest.approx([0.0, 2.0, 1.0, 0.0])


def test_linearity_wraps_steps_across_360():
    dnl, inl = ideal.linearity([354.375, 357.1875, 0.0, 2.8125], LSB)
    assert dnl == pytest.approx([0.0, 0.0, 0.0])


# ---------------------------------------------------------------------------
# Garbled input
# ---------------------------------------------------------------------------

def test_bad_input_fails():
    with pytest.raises(ValueError):
        ideal.units_on_b("cubic")
    with pytest.raises(ValueError):
        ideal.linearity([0.0, float("nan"), 2.0], LSB)
    with pytest.raises(ValueError):
        ideal.linearity([0.0], LSB)
    with pytest.raises(ValueError):
        ideal.linearity([0.0, 1.0], 0.0)


@pytest.mark.parametrize("arguments", [["--fine-bits", "five"], ["--fine-bits", "0"], ["--angle", "200"],
                                       ["--weights", "cubic"], ["--units", "-4"], ["--fine-bits"]])
def test_garbled_argument_fails(arguments, capsys):
    with pytest.raises(SystemExit) as stop:
        ideal.main(arguments)
    assert stop.value.code == 2


def test_command_line_prints_the_figures():
    done = subprocess.run([sys.executable, "-m", "model.ideal", "--fine-bits", "5", "--angle", "90",
                           "--weights", "linear"], cwd=ROOT, capture_output=True, text=True, check=True)
    lines = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(lines["inl_lsb"]) == pytest.approx(1.4454, abs=1e-4)
    assert float(lines["dnl_lsb"]) == pytest.approx(0.3431, abs=1e-4)
    assert float(lines["span_deg"]) == pytest.approx(90.0)
