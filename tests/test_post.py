# ---------------------------------------------------------------------------
# test_post.py : bench figures from synthetic waveform files
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import phase  # noqa: E402
import plot_chain  # noqa: E402
import post  # noqa: E402
import timing  # noqa: E402
from phase import MeasurementError  # noqa: E402

VDD = 1.2
STEP = 2e-12
PERIOD = 400e-12


def divider_columns(time):
    level = np.where(np.floor((time + 100e-12) / 200e-12) % 2 == 1, 0.15, -0.15)
    return {post.Q_P: 1.0 + level, post.Q_N: 1.0 - level}


def carrier(time, delays, changes):
    """A square carrier whose rising edges lie at delays[k] after changes[k]."""
    delay = np.full_like(time, delays[0])
    for change, value in zip(changes[1:], delays[1:]):
        delay[time >= change] = value
    wave = np.clip(4 * np.sin(2 * np.pi * (time - delay) / 400e-12), -1.0, 1.0)
    return VDD / 2 * (1 + wave)


def pulse_train(time, centres, duties, changes, edge=30e-12):
    """Trapezoids high for duties[k] of the period at vdd/2, centred at
    centres[k] + n x 400 ps from changes[k] on; a carrier of 50 % duty
    centred at T/4 + d has its rising edge at d."""
    centre = np.full_like(time, centres[0])
    width = np.full_like(time, duties[0] * PERIOD)
    for change, at, duty in zip(changes[1:], centres[1:], duties[1:]):
        centre[time >= change] = at
        width[time >= change] = duty * PERIOD
    offset = (time - centre + PERIOD / 2) % PERIOD - PERIOD / 2
    return VDD * np.clip((width / 2 - np.abs(offset)) / edge + 0.5, 0.0, 1.0)


def slow_corner_duty(code, sign=+1):
    """Duty that drifts by 4.5 % over each quadrant and jumps back at its end, as at ss_cold."""
    return 0.5 + 0.0225 + sign * (0.0225 - 0.045 * (code % 32) / 31)


def line_columns(time, codes, changes):
    columns = {name: np.zeros_like(time) for name in post.LINES}
    for code, change in zip(codes, changes):
        units, sign_i, sign_q = timing.code_lines(code)
        after = time >= change
        columns["v(sign_i)"][after] = sign_i * VDD
        columns["v(sign_q)"][after] = sign_q * VDD
        columns["v(units_b)"][after] = units
        columns["v(units_a)"][after] = 64 - units
    return columns


def write(path, time, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([time] + [columns[name] for name in names]),
               header="time " + " ".join(names), comments="")


def chain_files(folder, segment, error_code=None, error_ps=0.0, stale_slot=None, duty_sign=0):
    time = np.arange(0.0, timing.edge(timing.FIRST_SAMPLE + 33, timing.CHAIN_PERIOD) + 0.05e-9, STEP)
    codes = [timing.chain_code(32 * segment + slot) for slot in range(-1, 32)]
    changes = [0.0] + [timing.edge(timing.FIRST_SAMPLE + index, timing.CHAIN_PERIOD) + 0.7e-9
                       for index in range(1, 33)]
    delays = [code / 128 * 400e-12 + (error_ps * 1e-12 if code == error_code else 0.0) for code in codes]
    line_codes = list(codes)
    if stale_slot is not None:
        line_codes[stale_slot + 1] = line_codes[stale_slot]
    if duty_sign:
        out = pulse_train(time, [delay + PERIOD / 4 for delay in delays],
                          [slow_corner_duty(code, duty_sign) for code in codes], changes)
    else:
        out = carrier(time, delays, changes)
    columns = {post.OUT: out, **divider_columns(time), **line_columns(time, line_codes, changes)}
    write(folder / "chain.txt", time, columns)


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_chain_of_an_ideal_carrier_reads_no_error(tmp_path, capsys):
    chain_files(tmp_path, segment=1)
    post.chain(tmp_path, VDD, 1)
    result = figures(capsys.readouterr().out)
    assert result["phase_error_lsb"] == pytest.approx(0.0, abs=0.02)
    assert result["swing_pct"] == pytest.approx(100.0, abs=0.5)


def test_chain_sees_one_late_code(tmp_path, capsys):
    code = timing.chain_code(32 + 5)
    chain_files(tmp_path, segment=1, error_code=code, error_ps=4.0)
    post.chain(tmp_path, VDD, 1)
    # 4 ps is 1.28 LSB, less its share of the mean
    assert figures(capsys.readouterr().out)["phase_error_lsb"] == pytest.approx(1.28 * 31 / 32, abs=0.03)


@pytest.mark.parametrize("sign", [+1, -1])
def test_chain_reads_the_fundamental_through_a_duty_change(tmp_path, capsys, sign):
    # the rising edges move by up to 9 ps with the duty; the centres are on time
    chain_files(tmp_path, segment=2, duty_sign=sign)
    post.chain(tmp_path, VDD, 2)
    out = capsys.readouterr().out
    assert figures(out)["phase_error_lsb"] == pytest.approx(0.0, abs=0.02)
    rising = float(out.split("rising-edge phase error ")[1].split()[0])
    assert rising > 1.0
    assert "duty  54.5 %" in out and "duty  50.0 %" in out


def test_chain_sees_one_late_code_through_a_duty_change(tmp_path, capsys):
    code = timing.chain_code(32 + 5)
    chain_files(tmp_path, segment=1, error_code=code, error_ps=4.0, duty_sign=+1)
    post.chain(tmp_path, VDD, 1)
    assert figures(capsys.readouterr().out)["phase_error_lsb"] == pytest.approx(1.28 * 31 / 32, abs=0.03)


def test_plot_reads_every_code_of_the_chain_logs(tmp_path, capsys, monkeypatch):
    for segment in range(4):
        folder = tmp_path / f"tt_segment_{segment}"
        folder.mkdir()
        chain_files(folder, segment=segment, duty_sign=+1)
        post.chain(folder, VDD, segment)
        (folder / "post.log").write_text(capsys.readouterr().out)
    monkeypatch.setattr(sys, "argv", ["plot_chain.py", str(tmp_path), str(tmp_path / "chain.png"), "test"])
    plot_chain.main()
    assert (tmp_path / "chain.png").stat().st_size > 1000
    # a log that lost its slot lines leaves codes out and fails
    (tmp_path / "tt_segment_2" / "post.log").write_text("phase_error_lsb = 0.1\n")
    with pytest.raises(SystemExit, match="96 of the 128 codes"):
        plot_chain.main()


def test_chain_with_a_missing_pulse_fails(tmp_path):
    chain_files(tmp_path, segment=0)
    wave = phase.read_wrdata(tmp_path / "chain.txt", [post.OUT, post.Q_P, post.Q_N, *post.LINES])
    slot_end = timing.edge(timing.FIRST_SAMPLE + 2 + 5, timing.CHAIN_PERIOD)
    gap = (wave["time"] > slot_end - 600e-12) & (wave["time"] < slot_end + 100e-12)
    wave[post.OUT][gap] = 0.0
    write(tmp_path / "chain.txt", wave["time"], {name: wave[name] for name in wave if name != "time"})
    with pytest.raises(MeasurementError, match="slot 5"):
        post.chain(tmp_path, VDD, 0)


def test_chain_with_stale_lines_fails(tmp_path):
    chain_files(tmp_path, segment=0, stale_slot=7)
    with pytest.raises(MeasurementError, match="has not acted"):
        post.chain(tmp_path, VDD, 0)


def settling_files(folder, settle_ns):
    """Each code's edges start 30 ps off and are on time settle_ns after its sampling edge."""
    time = np.arange(0.0, timing.edge(timing.FIRST_SAMPLE + timing.SETTLING_HOLD * len(timing.SETTLING_CODES), timing.UPDATE_PERIOD) + 0.05e-9, STEP)
    codes = timing.SETTLING_CODES
    samples = [timing.edge(timing.FIRST_SAMPLE + timing.SETTLING_HOLD * index, timing.UPDATE_PERIOD)
               for index in range(len(codes))]
    changes, delays = [0.0], [0.0]
    for code, sample in zip(codes, samples):
        changes += [sample + 0.7e-9, sample + settle_ns * 1e-9]
        delays += [code / 128 * 400e-12 + 30e-12, code / 128 * 400e-12]
    columns = {post.OUT: carrier(time, delays, changes), **divider_columns(time),
               **line_columns(time, codes, [sample + 0.7e-9 for sample in samples])}
    write(folder / "settling.txt", time, columns)


def test_settling_of_known_steps(tmp_path, capsys):
    settling_files(tmp_path, 2.5)
    post.settling(tmp_path, VDD)
    out = capsys.readouterr().out
    assert figures(out)["settle_ns"] == pytest.approx(2.5, abs=0.25)
    assert out.count("settles in") == len(timing.SETTLING_STEPS)


def test_slower_settling_reads_longer(tmp_path, capsys):
    settling_files(tmp_path, 3.6)
    post.settling(tmp_path, VDD)
    assert figures(capsys.readouterr().out)["settle_ns"] == pytest.approx(3.6, abs=0.25)


def test_lost_carrier_reads_its_whole_hold(tmp_path, capsys):
    settling_files(tmp_path, 2.5)
    wave = phase.read_wrdata(tmp_path / "settling.txt", [post.OUT, post.Q_P, post.Q_N, *post.LINES])
    sample = timing.edge(timing.FIRST_SAMPLE + timing.SETTLING_HOLD * 3, timing.UPDATE_PERIOD)
    lost = (wave["time"] > sample + 0.5e-9) & (wave["time"] < sample + 7e-9)
    wave[post.OUT][lost] = 0.0
    write(tmp_path / "settling.txt", wave["time"], {name: wave[name] for name in wave if name != "time"})
    post.settling(tmp_path, VDD)
    out = capsys.readouterr().out
    hold = timing.SETTLING_HOLD * timing.UPDATE_PERIOD * 1e9
    assert figures(out)["settle_ns"] == pytest.approx(hold, abs=1e-6)
    assert "has not settled" in out


def dnl_files(folder, late_code=None, late_ps=0.0, duty_sign=0):
    time = np.arange(0.0, 3e-9, STEP)
    for code in range(33):
        delay = code / 128 * PERIOD + (late_ps * 1e-12 if code == late_code else 0.0)
        if duty_sign:
            out = pulse_train(time, [delay + PERIOD / 4], [slow_corner_duty(code, duty_sign)], [0.0])
        else:
            out = carrier(time, [delay], [0.0])
        write(folder / f"dnl_{code}.txt", time, {post.OUT: out, **divider_columns(time)})


def test_dnl_of_held_codes(tmp_path, capsys):
    dnl_files(tmp_path, late_code=9, late_ps=1.5)
    post.dnl(tmp_path, VDD)
    # code 9 is 0.48 LSB late, so the steps into and out of it are off by that much
    assert figures(capsys.readouterr().out)["dnl_lsb"] == pytest.approx(0.48, abs=0.02)


@pytest.mark.parametrize("sign", [+1, -1])
def test_dnl_reads_the_fundamental_through_a_duty_change(tmp_path, capsys, sign):
    # From code 31 to 32 the duty jumps by 4.5 %, so the rising edge steps
    # by 3.125 - sign x 9 ps, 1.9 LSB back or 3.9 LSB on; the centre steps by 1 LSB.
    dnl_files(tmp_path, duty_sign=sign)
    post.dnl(tmp_path, VDD)
    out = capsys.readouterr().out
    assert figures(out)["dnl_lsb"] == pytest.approx(0.0, abs=0.02)
    rising = float(out.split("rising-edge dnl ")[1].split()[0])
    assert rising == pytest.approx(9 / 3.125, abs=0.05)
    assert ("duty  54.5 %" if sign > 0 else "duty  50.0 %") in out.splitlines()[0]


def test_dnl_sees_one_late_code_through_a_duty_change(tmp_path, capsys):
    dnl_files(tmp_path, late_code=20, late_ps=1.5, duty_sign=-1)
    post.dnl(tmp_path, VDD)
    assert figures(capsys.readouterr().out)["dnl_lsb"] == pytest.approx(0.48, abs=0.02)


def test_dnl_with_a_missing_code_fails(tmp_path):
    with pytest.raises(MeasurementError, match="code 0"):
        post.dnl(tmp_path, VDD)


def test_dnl_with_a_missing_pulse_fails(tmp_path):
    dnl_files(tmp_path, duty_sign=+1)
    wave = phase.read_wrdata(tmp_path / "dnl_7.txt", [post.OUT, post.Q_P, post.Q_N])
    wave[post.OUT][wave["time"] > 2.5e-9] = 0.0
    write(tmp_path / "dnl_7.txt", wave["time"], {name: wave[name] for name in wave if name != "time"})
    with pytest.raises(MeasurementError, match="code 7"):
        post.dnl(tmp_path, VDD)


def test_dnl_with_a_garbled_file_fails(tmp_path):
    dnl_files(tmp_path)
    lines = (tmp_path / "dnl_12.txt").read_text().splitlines()
    lines[700] = lines[700].replace("e", "x", 1)
    (tmp_path / "dnl_12.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="code 12: .*not all numbers"):
        post.dnl(tmp_path, VDD)
