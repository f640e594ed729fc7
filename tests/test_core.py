# ---------------------------------------------------------------------------
# test_core.py : summing-node phase and DNL of the core bench
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import core  # noqa: E402
import crossed  # noqa: E402
import phase  # noqa: E402
from phase import MeasurementError  # noqa: E402

PERIOD = phase.CARRIER_PERIOD
LSB_PS = PERIOD / 128
STEP = 2e-12


def sine(time, delay, amplitude):
    """Rises through zero at delay + n x 400 ps."""
    return amplitude * np.sin(2 * np.pi * (time - delay) / PERIOD)


def held_columns(time, input_delay, summed_delay, state=1.0):
    """Waveforms of one held run: the summing node and the I input about
    their common modes, and Q of the divider as the .ic sets it."""
    summed, inputs = sine(time, summed_delay, 0.12), sine(time, input_delay, 0.28)
    level = state * np.where(np.floor((time + 100e-12) / 200e-12) % 2 == 1, 0.15, -0.15)
    return {core.SUM_P: 1.0 + summed / 2, core.SUM_N: 1.0 - summed / 2,
            core.INPUT_P: 0.98 + inputs / 2, core.INPUT_N: 0.98 - inputs / 2,
            core.post.Q_P: 1.0 + level, core.post.Q_N: 1.0 - level}


def write(path, time, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([time] + [columns[name] for name in names]),
               header="time " + " ".join(names), comments="")


def held_files(folder, late_ps=None, codes=core.CODES):
    """One file per code. The summing node lags the I input by 20 ps plus one
    LSB a code, with late_ps added to some codes, and the input itself moves
    from code to code as a divider would between restarts."""
    time = np.arange(0.0, core.STOP, STEP)
    late_ps = late_ps or {}
    for code in codes:
        input_delay = 7e-12 * np.sin(code)
        summed_delay = input_delay + 20e-12 + code * LSB_PS + late_ps.get(code, 0.0) * 1e-12
        write(folder / f"core_{code}.txt", time, held_columns(time, input_delay, summed_delay))


def dnl_figure(capsys):
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert len(lines) == 1 and lines[0].startswith("dnl_lsb = ")
    return float(lines[0].split(" = ")[1])


# Phase of one held run

def test_summing_phase_against_the_input(tmp_path):
    time = np.arange(0.0, core.STOP, STEP)
    wave = {"time": time, **held_columns(time, 30e-12, 80e-12)}
    # 50 ps behind the input is 45 degrees; a swapped sign reads 315, swapped
    # summing lines 225
    assert core.summing_phase(wave) == pytest.approx(45.0, abs=0.05)


def test_summing_phase_follows_a_late_input(tmp_path):
    time = np.arange(0.0, core.STOP, STEP)
    early = core.summing_phase({"time": time, **held_columns(time, 0.0, 100e-12)})
    late = core.summing_phase({"time": time, **held_columns(time, 60e-12, 160e-12)})
    assert late == pytest.approx(early, abs=0.05)


def test_flat_summing_node_fails():
    time = np.arange(0.0, core.STOP, STEP)
    columns = held_columns(time, 0.0, 50e-12)
    columns[core.SUM_P] = columns[core.SUM_N] = np.full_like(time, 1.0)
    with pytest.raises(MeasurementError, match="too few zero crossings"):
        core.summing_phase({"time": time, **columns})


def test_wrong_divider_state_fails():
    time = np.arange(0.0, core.STOP, STEP)
    with pytest.raises(MeasurementError, match="divider state"):
        core.summing_phase({"time": time, **held_columns(time, 0.0, 50e-12, state=-1.0)})


# DNL over the quadrant

def test_ideal_steps_read_no_dnl(tmp_path, capsys):
    held_files(tmp_path)
    core.dnl(tmp_path)
    assert dnl_figure(capsys) == pytest.approx(0.0, abs=0.01)


def test_one_late_code(tmp_path, capsys):
    # 1.5 ps is 0.48 LSB, into and out of code 9
    held_files(tmp_path, {9: 1.5})
    core.dnl(tmp_path)
    assert dnl_figure(capsys) == pytest.approx(0.48, abs=0.01)


def test_larger_deviation_wins_in_both_orders(tmp_path, capsys):
    for late_ps in ({5: -0.6 * LSB_PS * 1e12, 20: 0.3 * LSB_PS * 1e12},
                    {5: 0.3 * LSB_PS * 1e12, 20: -0.6 * LSB_PS * 1e12}):
        held_files(tmp_path, late_ps)
        core.dnl(tmp_path)
        assert dnl_figure(capsys) == pytest.approx(0.6, abs=0.01)


def test_phase_falling_with_code_reads_two_lsb(tmp_path, capsys):
    time = np.arange(0.0, core.STOP, STEP)
    for code in core.CODES:
        write(tmp_path / f"core_{code}.txt", time, held_columns(time, 0.0, 200e-12 - code * LSB_PS))
    core.dnl(tmp_path)
    assert dnl_figure(capsys) == pytest.approx(2.0, abs=0.01)


def test_missing_code_fails(tmp_path):
    held_files(tmp_path, codes=[code for code in core.CODES if code != 17])
    with pytest.raises(MeasurementError, match="code 17"):
        core.dnl(tmp_path)


def test_garbled_file_fails(tmp_path):
    held_files(tmp_path)
    path = tmp_path / "core_4.txt"
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="code 4"):
        core.dnl(tmp_path)


def test_missing_column_fails(tmp_path):
    time = np.arange(0.0, core.STOP, STEP)
    held_files(tmp_path)
    columns = held_columns(time, 0.0, 20e-12)
    del columns[core.INPUT_N]
    write(tmp_path / "core_0.txt", time, columns)
    with pytest.raises(MeasurementError, match="code 0"):
        core.dnl(tmp_path)


# Deck and environment

def test_deck_runs_every_code_on_the_given_core():
    text = core.deck("/corner/header.spice", "/corner/cells.spice")
    assert text.count("alterparam code = ") == 33
    assert "alterparam code = 32" in text and "wrdata core_32.txt" in text
    assert '.include "/corner/cells.spice"' in text
    for cell in core.NEIGHBOURS:
        assert f"build/xschem/{cell}.sub" in text
    assert "ingrot_interp.sub" not in text
    assert text.rstrip().endswith(".end") and "quit" in text


def test_main_without_corner_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        core.main()


# Held codes of the crossed corners

def test_crossed_held_codes(tmp_path):
    vdd = 1.08
    time = np.arange(0.0, 3.5e-9, STEP)
    for code, late_ps in ((0, 0.0), (16, 2.0), (32, 0.0)):
        delay = 20e-12 + code * LSB_PS + late_ps * 1e-12
        columns = held_columns(time, 0.0, delay)
        # output 35 ps behind the summing node, high for 45 % of the period
        position = (time - delay - 35e-12) / PERIOD % 1.0
        columns[core.post.OUT] = np.interp(position, [0.0, 0.02, 0.43, 0.47, 0.96, 1.0], [0.5, 1, 1, 0, 0, 0.5]) * vdd
        write(tmp_path / f"held_{code}.txt", time, columns)
    found = crossed.held_figures(tmp_path, vdd)
    # code 16 is 2 ps (0.64 LSB) late
    assert found["out_step_0_16_lsb"] == pytest.approx(16.64, abs=0.02)
    assert found["out_step_16_32_lsb"] == pytest.approx(15.36, abs=0.02)
    assert found["sum_step_0_16_lsb"] == pytest.approx(16.64, abs=0.02)
    assert found["duty_min_pct"] == pytest.approx(45.0, abs=0.3)
    assert found["duty_max_pct"] == pytest.approx(45.0, abs=0.3)
    assert found["swing_min_pct"] == pytest.approx(100.0, abs=0.5)
    assert found["latch_swing_v"] == pytest.approx(0.28, abs=0.005)


def pulse(time, centre, duty, vdd):
    """Trapezoid of 16 ps edges, its high time centred on centre + n x 400 ps."""
    position = (time - centre) / PERIOD % 1.0
    half, ramp = duty / 2, 0.02
    return np.interp(position, [0.0, half - ramp, half + ramp, 1.0 - half - ramp, 1.0 - half + ramp, 1.0],
                     [1, 1, 0, 0, 1, 1]) * vdd


@pytest.mark.parametrize("duties", [(0.45, 0.55, 0.50), (0.55, 0.45, 0.50)])
def test_crossed_held_codes_read_the_fundamental(tmp_path, duties):
    vdd = 1.08
    time = np.arange(0.0, 3.5e-9, STEP)
    for (code, late_ps), duty in zip(((0, 0.0), (16, 2.0), (32, 0.0)), duties):
        delay = 20e-12 + code * LSB_PS + late_ps * 1e-12
        columns = held_columns(time, 0.0, delay)
        columns[core.post.OUT] = pulse(time, delay + 135e-12, duty, vdd)
        write(tmp_path / f"held_{code}.txt", time, columns)
    found = crossed.held_figures(tmp_path, vdd)
    # a 10 % duty change moves the rising edge by 20 ps (6.4 LSB) and leaves the fundamental
    assert found["out_step_0_16_lsb"] == pytest.approx(16.64, abs=0.05)
    assert found["out_step_16_32_lsb"] == pytest.approx(15.36, abs=0.05)
    assert found["duty_min_pct"] == pytest.approx(45.0, abs=0.3)
    assert found["duty_max_pct"] == pytest.approx(55.0, abs=0.3)


# Core devices of the extraction

def test_extracted_devices_by_drain_and_gate(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("* core\n.subckt ingrot_interp vdd vss\n"
                       "X4 tail0 tail_bias vss vss sg13_lv_nmos w=4u l=1.25u\n"
                       "X7 tail1 tail_bias vss vss sg13_lv_nmos w=4u l=1.25u\n"
                       "X9 das an gap vss sg13_lv_nmos w=2u l=0.13u\n"
                       "X31 das ib_drv vss vss sg13_lv_nmos w=16u l=1u m=14\n.ends\n")
    assert crossed.extracted_devices(netlist) == {"xmdat": "x31", "xmt0": "x4"}


def test_extracted_devices_missing_or_doubled_fails(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("X4 tail0 tail_bias vss vss sg13_lv_nmos w=4u\n")
    with pytest.raises(RuntimeError, match="xmdat"):
        crossed.extracted_devices(netlist)
    netlist.write_text("X4 tail0 tail_bias vss vss sg13_lv_nmos w=4u\nX5 tail0 tail_bias vss vss sg13_lv_nmos w=4u\n"
                       "X31 das ib_drv vss vss sg13_lv_nmos w=16u\n")
    with pytest.raises(RuntimeError, match="two devices"):
        crossed.extracted_devices(netlist)


def test_crossed_held_code_missing_fails(tmp_path):
    with pytest.raises(MeasurementError):
        crossed.held_figures(tmp_path, 1.2)
