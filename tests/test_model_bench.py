# ---------------------------------------------------------------------------
# test_model_bench.py : tests of the model bench on made-up runs
# ---------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from model import ideal, table, waveform  # noqa: E402
from model.waveform import ModelError  # noqa: E402
from phase import MeasurementError  # noqa: E402

# the bench under its own name, apart from the model package
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.2
PERIOD = waveform.CARRIER_PERIOD
LSB = 2.8125
AMPLITUDE = 0.3
# lag of the made-up linear stages at the fundamental, in degrees
LAG = 100.0
TIME = np.arange(0.0, bench.STOP + 0.5e-12, 1e-12)


class Circuit:
    """Made-up IP: paths with a 3rd and 5th harmonic and Q lagging I by 90
    degrees plus a skew, a linear pair law, a trim that moves Q alone, linear
    stages that pass the fundamental alone with a gain and a lag, and a
    buffer whose delay after them falls with the summing node's amplitude."""

    def __init__(self, skew_deg=0.0, trim_step_deg=0.5, delay_deg=60.0, ampm_deg_per_volt=-20.0, duty=0.47,
                 harmonics=(0.08, 0.02), gain=0.4, lag_deg=LAG):
        self.skew_deg, self.trim_step_deg = skew_deg, trim_step_deg
        self.delay_deg, self.ampm = delay_deg, ampm_deg_per_volt
        self.duty = duty
        self.harmonics, self.gain, self.lag_deg = harmonics, gain, lag_deg

    def paths(self, trim):
        """Phase in degrees of +I and +Q at a trim code."""
        return 0.0, 90.0 + self.skew_deg + (trim - 4) * self.trim_step_deg

    def summed(self, trim, code):
        """Amplitude and phase of the summing node."""
        units_b, sign_i, sign_q = table.code_lines(code)
        phase_i, phase_q = self.paths(trim)
        phasor = ((1 - units_b / 64) * (-1) ** sign_i * np.exp(-1j * np.radians(phase_i))
                  + units_b / 64 * (-1) ** sign_q * np.exp(-1j * np.radians(phase_q)))
        return AMPLITUDE * abs(phasor), float(-np.degrees(np.angle(phasor)) % 360.0)

    def out_phase(self, trim, code):
        amplitude, phase = self.summed(trim, code)
        return (phase + self.delay_deg + self.ampm * (amplitude - 0.25)) % 360.0

    def path_wave(self, phase_deg):
        turns = 2 * np.pi * (TIME / PERIOD - phase_deg / 360.0)
        third, fifth = self.harmonics
        return np.sin(turns) + third * np.sin(3 * turns) + fifth * np.sin(5 * turns)

    def write(self, folder, trim, code):
        amplitude, phase = self.summed(trim, code)
        units_b, sign_i, sign_q = table.code_lines(code)
        phase_i, phase_q = self.paths(trim)
        summed = AMPLITUDE * ((1 - units_b / 64) * (-1) ** sign_i * self.path_wave(phase_i)
                              + units_b / 64 * (-1) ** sign_q * self.path_wave(phase_q))
        limiter = self.gain * amplitude * np.sin(2 * np.pi * (TIME / PERIOD - (phase + self.lag_deg) / 360.0))
        # an output of the given duty, its fundamental at out_phase
        centre = (self.out_phase(trim, code) / 360.0 + 0.25) * PERIOD
        offset = (TIME - centre + PERIOD / 2) % PERIOD - PERIOD / 2
        out = np.clip((self.duty * PERIOD / 2 - np.abs(offset)) / 30e-12 + 0.5, 0, 1) * VDD
        state = 0.15 * np.sign(np.cos(np.pi * (TIME - 260e-12) / 200e-12))
        latch = 0.15 * np.sin(2 * np.pi * TIME / PERIOD)
        columns = {"v(out)": out, "v(xdut.sum_p)": 0.9 + summed / 2, "v(xdut.sum_n)": 0.9 - summed / 2,
                   "v(xdut.ip)": VDD - 0.15 + latch, "v(xdut.in)": VDD - 0.15 - latch,
                   "v(xdut.qp)": VDD - 0.15 + state, "v(xdut.qn)": VDD - 0.15 - state,
                   "v(xdut.xbuf.gp)": 0.8 + limiter / 2, "v(xdut.xbuf.gn)": 0.8 - limiter / 2}
        rows = np.column_stack([TIME, *(columns[name] for name in bench.SAVES)])
        np.savetxt(folder / bench.run_file(trim, code), rows, header="time " + " ".join(bench.SAVES), comments="")


def write_runs(folder, circuit, runs):
    for trim, code in runs:
        circuit.write(folder, trim, code)
    return bench.read_runs(folder, runs, VDD)


def fitted(folder, circuit):
    runs = write_runs(folder, circuit, bench.block_runs())
    return runs, bench.fit(runs, waveform.Window(bench.WINDOW_START, bench.PERIODS))


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_block_runs_hold_every_path_and_trim():
    runs = bench.block_runs()
    assert sorted({bench.carrier.path_key(code) for trim, code in runs if code in bench.SINGLE_CODES}) == \
        [("I", 0), ("I", 1), ("Q", 0), ("Q", 1)]
    assert {(trim, code) for trim in (0, 7) for code in (0, 32)} <= set(runs)
    assert len(runs) == 11
    assert bench.agreement_runs(4, runs) == [(4, 4), (4, 12), (4, 20), (4, 28)]
    assert len(bench.agreement_runs(3, runs)) == 9


def test_ideal_circuit_gives_the_ideal_table(tmp_path):
    circuit = Circuit(ampm_deg_per_volt=0.0)
    runs, model = fitted(tmp_path, circuit)
    assert model.law.weights(19) == pytest.approx((45 / 64, 19 / 64), abs=2e-4)
    assert model.buffer(0.2) == pytest.approx(60.0 - LAG, abs=0.01)
    assert bench.choose_trim(model, runs) == 4

    runs.update(write_runs(tmp_path, circuit, bench.agreement_runs(4, runs)))
    assert bench.report_agreement(model, runs, 4) < 0.01
    expected = np.array([ideal.code_phase(code) for code in range(128)])
    expected_inl = bench.carrier.inl(expected, np.arange(128))[1]
    assert expected_inl == pytest.approx(0.272, abs=0.002)
    assert bench.report_inl(model, 4) == pytest.approx(expected_inl, abs=0.01)


def test_buffer_ampm_enters_the_inl(tmp_path):
    # 20 degrees a volt over the amplitudes of 0.3 and 0.21 V bends the quadrant by about 1.8 degrees
    circuit = Circuit(ampm_deg_per_volt=-20.0)
    runs, model = fitted(tmp_path, circuit)
    assert model.buffer(0.25) == pytest.approx(60.0 - LAG, abs=0.01)
    assert model.buffer(0.2) - model.buffer(0.3) == pytest.approx(2.0, abs=0.01)
    expected = [circuit.out_phase(4, code) for code in range(128)]
    expected_inl = bench.carrier.inl(expected, np.arange(128))[1]
    assert expected_inl > 0.4
    assert bench.report_inl(model, 4) == pytest.approx(expected_inl, abs=0.01)


def test_linear_path_comes_from_the_limiter_input(tmp_path):
    runs, model = fitted(tmp_path, Circuit(ampm_deg_per_volt=0.0))
    assert sorted(model.response) == [1, 3, 5]
    assert abs(model.response[1]) == pytest.approx(0.4, rel=1e-3)
    assert np.degrees(np.angle(model.response[1])) == pytest.approx(-LAG, abs=0.01)
    assert abs(model.response[3]) < 1e-3 and abs(model.response[5]) < 1e-3

    # the same runs limited without the linear path read the harmonics as phase
    plain = bench.carrier.Model(model.window, model.paths, model.law, model.buffer, model.trim_delays)
    expected = np.array([ideal.code_phase(code) for code in range(128)])
    bent = bench.carrier.inl(plain.phases(range(128), 4), np.arange(128))[1]
    straight = bench.carrier.inl(model.phases(range(128), 4), np.arange(128))[1]
    assert straight == pytest.approx(bench.carrier.inl(expected, np.arange(128))[1], abs=0.01)
    assert bent > straight + 0.2


def test_skew_picks_the_trim_that_cancels_it(tmp_path):
    # Q lags 1.2 degrees too far at trim 4, and each trim code moves it 0.5 degree
    for skew, chosen in ((-1.2, 6), (1.2, 2)):
        circuit = Circuit(skew_deg=skew)
        runs, model = fitted(tmp_path, circuit)
        assert model.trim_delays(7)[1] == pytest.approx(1.5 / 360 * PERIOD, abs=0.01e-12)
        assert bench.choose_trim(model, runs) == chosen
        runs.update(write_runs(tmp_path, circuit, bench.agreement_runs(chosen, runs)))
        assert bench.report_agreement(model, runs, chosen) < 0.02


def test_model_that_misses_reads_its_miss(tmp_path):
    # the buffer's delay at the codes of the agreement run differs by 1 degree from the fitted line
    runs, model = fitted(tmp_path, Circuit())
    runs.update(write_runs(tmp_path, Circuit(), [(4, 4), (4, 20), (4, 28)]))
    runs.update(write_runs(tmp_path, Circuit(delay_deg=61.0), [(4, 12)]))
    assert bench.report_agreement(model, runs, 4) == pytest.approx(1.0 - 1.0 / 9, abs=0.01)


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

def test_missing_run_fails(tmp_path):
    Circuit().write(tmp_path, 4, 0)
    with pytest.raises(MeasurementError, match="trim 4 code 32: cannot read"):
        bench.read_runs(tmp_path, [(4, 0), (4, 32)], VDD)


def test_garbled_run_fails(tmp_path):
    Circuit().write(tmp_path, 4, 0)
    path = tmp_path / bench.run_file(4, 0)
    lines = path.read_text().splitlines()
    path.write_text("\n".join([*lines[:1000], lines[1000].replace(" ", " x", 1), *lines[1001:]]) + "\n")
    with pytest.raises(MeasurementError, match="not all numbers"):
        bench.read_run(tmp_path, 4, 0, VDD)
    path.write_text("\n".join(lines[:2500]) + "\n")
    with pytest.raises(MeasurementError, match="ended at"):
        bench.read_run(tmp_path, 4, 0, VDD)
    path.write_text(lines[0].replace("v(xdut.sum_p)", "v(xdut.sum)") + "\n" + "\n".join(lines[1:]) + "\n")
    with pytest.raises(MeasurementError, match="no column"):
        bench.read_run(tmp_path, 4, 0, VDD)


def test_missing_limiter_input_fails(tmp_path):
    Circuit().write(tmp_path, 4, 0)
    path = tmp_path / bench.run_file(4, 0)
    lines = path.read_text().splitlines()
    path.write_text(lines[0].replace("v(xdut.xbuf.gn)", "v(xdut.xbuf.g)") + "\n" + "\n".join(lines[1:]) + "\n")
    with pytest.raises(MeasurementError, match="no column v\\(xdut.xbuf.gn\\)"):
        bench.read_run(tmp_path, 4, 0, VDD)


def test_garbled_limiter_input_fails(tmp_path):
    # the limiter input of one run limited already, first in the runs and then last
    window = waveform.Window(bench.WINDOW_START, bench.PERIODS)
    for garbled in ((4, 0), (7, 32)):
        runs = write_runs(tmp_path, Circuit(), bench.block_runs())
        runs[garbled].limiter = np.sign(runs[garbled].limiter)
        with pytest.raises(ModelError, match="no linear response"):
            bench.fit(runs, window)


def test_summing_node_without_harmonics_makes_a_singular_path_fit(tmp_path):
    runs = write_runs(tmp_path, Circuit(harmonics=(0.0, 0.02)), bench.block_runs())
    with pytest.raises(ModelError, match="no harmonic 3 .*singular"):
        bench.fit(runs, waveform.Window(bench.WINDOW_START, bench.PERIODS))


def test_parallel_paths_make_a_singular_fit(tmp_path):
    circuit = Circuit()
    write_runs(tmp_path, circuit, bench.block_runs())
    # B alone written as A alone
    (tmp_path / bench.run_file(4, 32)).write_text((tmp_path / bench.run_file(4, 0)).read_text())
    runs = bench.read_runs(tmp_path, bench.block_runs(), VDD)
    with pytest.raises(ModelError, match="singular"):
        bench.fit(runs, waveform.Window(bench.WINDOW_START, bench.PERIODS))
