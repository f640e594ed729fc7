# ---------------------------------------------------------------------------
# test_plot_datasheet.py : readers of the datasheet's plot script
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import phase  # noqa: E402
import plot_datasheet  # noqa: E402
import timing  # noqa: E402
from plot_datasheet import InputError  # noqa: E402

VDD = 1.2
STEP = 2e-12
PERIOD = 400e-12


# dnl log

def dnl_log(path, late_code=None, late_lsb=0.0):
    """A dnl run's log of an ideal quadrant, with one code late by late_lsb."""
    phases = [code * phase.LSB_DEG + (late_lsb * phase.LSB_DEG if code == late_code else 0.0) for code in range(33)]
    lines = []
    for code, degrees in enumerate(phases):
        step = np.nan if code == 0 else (degrees - phases[code - 1]) / phase.LSB_DEG
        lines.append(f"code {code:3d} phase {degrees:8.3f} deg duty  47.0 % rising edge {degrees:8.3f} deg "
                     f"step {step:+.3f} LSB (rising edge {step:+.3f} LSB)")
    lines.append(f"rising-edge dnl {late_lsb:.4f} LSB, not judged")
    lines.append(f"dnl_lsb = {abs(late_lsb):.4f}")
    path.write_text("\n".join(lines) + "\n")


def test_dnl_log_of_one_late_code(tmp_path):
    dnl_log(tmp_path / "command.log", late_code=9, late_lsb=0.4)
    dnl = plot_datasheet.read_dnl_log(tmp_path / "command.log")
    assert dnl["worst_lsb"] == pytest.approx(0.4)
    assert dnl["dnl_lsb"][8] == pytest.approx(+0.4, abs=1e-3)
    assert dnl["dnl_lsb"][9] == pytest.approx(-0.4, abs=1e-3)
    assert np.max(np.abs(np.delete(dnl["dnl_lsb"], [8, 9]))) < 1e-3
    assert len(dnl["duty_pct"]) == 33


def test_dnl_log_with_a_garbled_line_fails(tmp_path):
    dnl_log(tmp_path / "command.log")
    lines = (tmp_path / "command.log").read_text().splitlines()
    lines[12] = lines[12].replace("33.750", "33.7x0", 1)
    (tmp_path / "command.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError, match="code 12"):
        plot_datasheet.read_dnl_log(tmp_path / "command.log")


def test_dnl_log_with_a_missing_code_fails(tmp_path):
    dnl_log(tmp_path / "command.log")
    lines = [line for line in (tmp_path / "command.log").read_text().splitlines() if not line.startswith("code  20")]
    (tmp_path / "command.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError, match="32 of the codes"):
        plot_datasheet.read_dnl_log(tmp_path / "command.log")


def test_dnl_log_that_disagrees_with_its_figure_fails(tmp_path):
    dnl_log(tmp_path / "command.log", late_code=9, late_lsb=0.4)
    text = (tmp_path / "command.log").read_text().replace("dnl_lsb = 0.4000", "dnl_lsb = 0.2000")
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(InputError, match="prints 0.2000"):
        plot_datasheet.read_dnl_log(tmp_path / "command.log")


def test_missing_dnl_log_fails(tmp_path):
    with pytest.raises(InputError, match="cannot read"):
        plot_datasheet.read_dnl_log(tmp_path / "command.log")


# settling waveform

def settling_file(path, settle_ns):
    """A square carrier that takes each code's phase settle_ns after its sampling edge,
    30 ps late from 0.7 ns until then."""
    codes = timing.SETTLING_CODES
    samples = [timing.edge(timing.FIRST_SAMPLE + timing.SETTLING_HOLD * index, timing.UPDATE_PERIOD)
               for index in range(len(codes))]
    time = np.arange(0.0, timing.edge(timing.FIRST_SAMPLE + timing.SETTLING_HOLD * len(codes),
                                      timing.UPDATE_PERIOD) + 0.05e-9, STEP)
    delay = np.zeros_like(time)
    for code, sample in zip(codes, samples):
        delay[time >= sample + 0.7e-9] = code / 128 * PERIOD + 30e-12
        delay[time >= sample + settle_ns * 1e-9] = code / 128 * PERIOD
    out = VDD / 2 * (1 + np.clip(4 * np.sin(2 * np.pi * (time - delay) / PERIOD), -1.0, 1.0))
    np.savetxt(path, np.column_stack([time, out]), header="time v(out)", comments="")


def test_settling_edges_of_known_steps(tmp_path):
    settling_file(tmp_path / "settling.txt", 2.5)
    steps = plot_datasheet.read_settling(tmp_path / "settling.txt", VDD)
    assert [(step["from"], step["to"]) for step in steps] == timing.SETTLING_STEPS
    for step in steps:
        late = step["time_ns"] < 2.4
        # 30 ps late is 9.6 LSB, so the edges before 2.5 ns read +9.6 LSB against the final phase
        assert step["error_lsb"][late & (step["time_ns"] > 1.0)] == pytest.approx(+9.6, abs=0.05)
        assert np.max(np.abs(step["error_lsb"][step["time_ns"] > 2.6])) < 0.05


def test_settling_reads_vdd_from_its_deck(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n.temp 27\n.param vdd=1.2\n.param trim=4\n.param vdd=1.2\n")
    assert plot_datasheet.read_vdd(deck) == pytest.approx(1.2)
    deck.write_text("* run at tt\n.temp 27\n.param vdd=1.2\n.param vdd=1.08\n")
    with pytest.raises(InputError, match="2 values"):
        plot_datasheet.read_vdd(deck)
    deck.write_text("* run at tt\n.temp 27\n")
    with pytest.raises(InputError, match="0 values"):
        plot_datasheet.read_vdd(deck)


def test_settling_with_a_garbled_file_fails(tmp_path):
    settling_file(tmp_path / "settling.txt", 2.5)
    lines = (tmp_path / "settling.txt").read_text().splitlines()
    lines[900] = lines[900].replace("e", "x", 1)
    (tmp_path / "settling.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError, match="not all numbers"):
        plot_datasheet.read_settling(tmp_path / "settling.txt", VDD)


def test_settling_with_a_lost_carrier_fails(tmp_path):
    settling_file(tmp_path / "settling.txt", 2.5)
    data = np.loadtxt(tmp_path / "settling.txt", skiprows=1)
    sample = timing.edge(timing.FIRST_SAMPLE + timing.SETTLING_HOLD * 3, timing.UPDATE_PERIOD)
    data[data[:, 0] > sample + 0.5e-9, 1] = 0.0
    np.savetxt(tmp_path / "settling.txt", data, header="time v(out)", comments="")
    with pytest.raises(InputError, match="rising edges after the step"):
        plot_datasheet.read_settling(tmp_path / "settling.txt", VDD)


def test_script_fails_on_a_missing_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["plot_datasheet.py", "--dnl", str(tmp_path / "dnl"),
                                      "--settling", str(tmp_path / "settling"), "--out", str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        plot_datasheet.main()
    assert "cannot read" in str(stop.value)
    assert not list(tmp_path.glob("*.png"))


# run names

def test_a_run_older_than_the_commit_is_refused(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("")
    os.utime(log, (0, 0))
    with pytest.raises(InputError, match="predates commit"):
        plot_datasheet.run_name("dnl", tmp_path / "tt", log)


def test_a_fresh_run_names_its_corner(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("")
    assert plot_datasheet.run_name("dnl", tmp_path / "tt", log).startswith("dnl bench, tt, ")
