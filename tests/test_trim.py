# ---------------------------------------------------------------------------
# test_trim.py : tests of the carrier's trim-step measurement
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import trim  # noqa: E402
from phase import CARRIER_PERIOD, MeasurementError  # noqa: E402

VDD = 1.2


def write_run(folder, trim_code, code, centre, width=180e-12):
    """A held run whose output is high for width around centre + n x 400 ps."""
    time = np.arange(0.0, trim.STOP + 1e-13, 2e-12)
    offset = (time - centre + CARRIER_PERIOD / 2) % CARRIER_PERIOD - CARRIER_PERIOD / 2
    out = np.clip((width / 2 - np.abs(offset)) / 30e-12 + 0.5, 0, 1) * VDD
    # Q as the divider state check expects it: positive 260 ps after the start, alternating every 200 ps
    state = 0.15 * np.sign(np.cos(np.pi * (time - 260e-12) / 200e-12))
    latch = VDD - 0.15 + 0.15 * np.sin(2 * np.pi * time / CARRIER_PERIOD)
    rows = np.column_stack([time, out, VDD - 0.15 + state, VDD - 0.15 - state, latch, 2 * VDD - 0.3 - latch])
    header = "time " + " ".join(trim.WAVES)
    np.savetxt(folder / f"trim_{trim_code}_{code}.txt", rows, header=header, comments="")


def write_trim(folder, errors, widths=(180e-12, 220e-12)):
    """Codes 0 and 32 at every trim code, code 32 lagging code 0 by 90 degrees plus errors[trim]."""
    for trim_code, error in zip(trim.TRIMS, errors):
        start = 150e-12
        write_run(folder, trim_code, 0, start, widths[0])
        write_run(folder, trim_code, 32, start + (90.0 + error) / 360.0 * CARRIER_PERIOD, widths[1])


def test_known_step_and_range(tmp_path):
    errors = -1.75 + 0.5 * np.arange(8)
    write_trim(tmp_path, errors)
    result = trim.report(tmp_path, VDD)
    assert result["step_deg"] == pytest.approx(0.5, abs=0.005)
    assert result["range_deg"] == pytest.approx(1.75, abs=0.01)
    assert result["untrimmed_deg"] == pytest.approx(0.0, abs=0.01)
    assert result["reversals"] == 0


def test_duty_does_not_enter_the_step(tmp_path):
    errors = -2.0 + 0.7 * np.arange(8)
    write_trim(tmp_path, errors, widths=(150e-12, 250e-12))
    assert trim.report(tmp_path, VDD)["step_deg"] == pytest.approx(0.7, abs=0.005)


def test_swapped_codes_read_a_negative_step(tmp_path):
    errors = -1.75 + 0.5 * np.arange(8)
    write_trim(tmp_path, errors[::-1])
    result = trim.report(tmp_path, VDD)
    assert result["step_deg"] == pytest.approx(-0.5, abs=0.005)
    assert result["reversals"] == 7


def test_smallest_and_largest_step_in_both_orders():
    errors = np.array([0.0, 0.5, 1.0, 1.2, 1.7, 2.6, 3.1, 3.6])
    forward = trim.figures(errors)
    assert forward["step_min_deg"] == pytest.approx(0.2)
    assert forward["step_max_deg"] == pytest.approx(0.9)
    backward = trim.figures(-errors[::-1])
    assert backward["step_min_deg"] == pytest.approx(0.2)
    assert backward["step_max_deg"] == pytest.approx(0.9)
    assert forward["step_deg"] == pytest.approx(3.6 / 7)


def test_one_reversal_is_counted():
    errors = np.array([0.0, 0.5, 1.0, 0.9, 1.5, 2.0, 2.5, 3.0])
    assert trim.figures(errors)["reversals"] == 1


def test_missing_or_short_list_fails():
    with pytest.raises(MeasurementError):
        trim.figures([0.0, 0.5])
    with pytest.raises(MeasurementError):
        trim.figures([0.0, 0.5, 1.0, np.nan, 2.0, 2.5, 3.0, 3.5])


def test_missing_run_fails(tmp_path):
    write_trim(tmp_path, 0.5 * np.arange(8))
    (tmp_path / "trim_5_32.txt").unlink()
    with pytest.raises(MeasurementError):
        trim.report(tmp_path, VDD)


def test_garbled_run_fails(tmp_path):
    write_trim(tmp_path, 0.5 * np.arange(8))
    path = tmp_path / "trim_2_0.txt"
    lines = path.read_text().split("\n")
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError):
        trim.report(tmp_path, VDD)


def test_short_run_fails(tmp_path):
    write_trim(tmp_path, 0.5 * np.arange(8))
    path = tmp_path / "trim_6_0.txt"
    path.write_text("\n".join(path.read_text().split("\n")[:1200]))
    with pytest.raises(MeasurementError):
        trim.report(tmp_path, VDD)
