# ---------------------------------------------------------------------------
# test_logic_check.py : logic-acted check and start-up measurement
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import post  # noqa: E402
import timing  # noqa: E402
from phase import MeasurementError  # noqa: E402

VDD = 1.2


def lines(codes, stop=10e-9, change=5e-9):
    """Register lines holding codes[0] until change, then codes[1]."""
    time = np.linspace(0.0, stop, 1001)
    wave = {"time": time}
    for name in post.LINES:
        wave[name] = np.zeros_like(time)
    for code, inside in ((codes[0], time < change), (codes[1], time >= change)):
        units, sign_i, sign_q = timing.code_lines(code)
        wave["v(sign_i)"][inside] = sign_i * VDD
        wave["v(sign_q)"][inside] = sign_q * VDD
        wave["v(units_b)"][inside] = units
        wave["v(units_a)"][inside] = 64 - units
    return wave


def test_lines_that_follow_the_codes_pass():
    assert post.logic_acted(lines((37, 74)), VDD, [(4e-9, 37), (9e-9, 74)]) == 2


def test_reset_state_fails():
    wave = lines((37, 74))
    for name in post.LINES:
        wave[name][:] = 0.0
    with pytest.raises(MeasurementError, match="has not acted"):
        post.logic_acted(wave, VDD, [(4e-9, 37)])


def test_stale_code_fails_in_either_order():
    with pytest.raises(MeasurementError, match="code 74"):
        post.logic_acted(lines((37, 37)), VDD, [(4e-9, 37), (9e-9, 74)])
    with pytest.raises(MeasurementError, match="code 37"):
        post.logic_acted(lines((74, 74)), VDD, [(4e-9, 37), (9e-9, 74)])


def test_swapped_sign_and_missing_complement_fail():
    wave = lines((48, 48))
    wave["v(sign_i)"], wave["v(sign_q)"] = wave["v(sign_q)"].copy(), wave["v(sign_i)"].copy()
    with pytest.raises(MeasurementError):
        post.logic_acted(wave, VDD, [(4e-9, 48)])
    wave = lines((16, 16))
    wave["v(units_a)"][:] = 0.0
    with pytest.raises(MeasurementError):
        post.logic_acted(wave, VDD, [(4e-9, 16)])


def test_check_outside_the_run_fails():
    with pytest.raises(MeasurementError, match="no waveform"):
        post.logic_acted(lines((0, 0)), VDD, [(12e-9, 0)])


# Start-up

def carrier(time, delay, start=0.0):
    """A square carrier of 400 ps whose rising edges lie at delay, silent before start."""
    high = ((time - delay) % 400e-12) < 200e-12
    return np.where((time >= start) & high, VDD, 0.0)


def write(folder, name, time, columns):
    header = "time " + " ".join(columns)
    rows = np.column_stack([time] + list(columns.values()))
    np.savetxt(folder / name, rows, header=header, comments="")


def startup_files(folder, settled_delay, ramp_delay, start, ramp_stop=60e-9, code=21):
    units, sign_i, sign_q = timing.code_lines(code)
    time = np.arange(0.0, 8e-9, 2e-12)
    level = np.where(np.floor((time + 100e-12) / 200e-12) % 2 == 1, 0.1, -0.1)
    write(folder, "startup_settled.txt", time, {
        post.OUT: carrier(time, settled_delay), post.Q_P: 1.0 + level, post.Q_N: 1.0 - level,
        "v(sign_i)": np.full_like(time, sign_i * VDD), "v(sign_q)": np.full_like(time, sign_q * VDD),
        "v(units_b)": np.full_like(time, units), "v(units_a)": np.full_like(time, 64 - units)})
    time = np.arange(0.0, ramp_stop, 2e-12)
    write(folder, "startup_ramp.txt", time, {
        post.OUT: carrier(time, ramp_delay, start),
        "v(sign_i)": np.full_like(time, sign_i * VDD), "v(sign_q)": np.full_like(time, sign_q * VDD),
        "v(units_b)": np.full_like(time, units), "v(units_a)": np.full_like(time, 64 - units)})


def start_ns(capsys):
    out = capsys.readouterr().out
    return float(out.split("start_ns =")[1])


def test_known_start(tmp_path, capsys):
    startup_files(tmp_path, 50e-12, 50e-12, start=23e-9)
    post.startup(tmp_path, VDD, 21)
    assert start_ns(capsys) == pytest.approx(23.25, abs=0.45)


def test_half_turn_is_the_same_phase(tmp_path, capsys):
    startup_files(tmp_path, 50e-12, 250e-12, start=30e-9)
    post.startup(tmp_path, VDD, 21)
    assert start_ns(capsys) == pytest.approx(30.25, abs=0.45)


def test_quarter_turn_never_starts(tmp_path):
    startup_files(tmp_path, 50e-12, 150e-12, start=20e-9)
    with pytest.raises(MeasurementError, match="had not started"):
        post.startup(tmp_path, VDD, 21)


def test_late_start_without_20_ns_of_hold_fails(tmp_path):
    startup_files(tmp_path, 50e-12, 50e-12, start=45e-9)
    with pytest.raises(MeasurementError, match="held for 20 ns"):
        post.startup(tmp_path, VDD, 21)


def test_startup_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        post.startup(tmp_path, VDD, 21)
