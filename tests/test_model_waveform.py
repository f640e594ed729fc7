# ---------------------------------------------------------------------------
# test_model_waveform.py : tests of the model's limiter and superposition
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, carrier, ideal, waveform  # noqa: E402
from model.waveform import ModelError  # noqa: E402

PERIOD = waveform.CARRIER_PERIOD
LSB = 2.8125
TIME = np.arange(0.0, 3.6e-9, 1e-12)


def sine(delay, amplitude=0.3, offset=0.0):
    """A carrier whose rising zero crossing falls at delay + n x 400 ps."""
    return TIME, offset + amplitude * np.sin(2 * np.pi * (TIME - delay) / PERIOD)


def trapezoid(delay, edge=40e-12, amplitude=0.3):
    """A square-ish carrier of 50 % duty, rising through zero at delay + n x 400 ps,
    with straight edges of the given length from -amplitude to +amplitude."""
    position = ((TIME - delay) / PERIOD + 0.25) % 1.0 * PERIOD
    level = np.clip((np.abs(position - PERIOD / 2) - PERIOD / 4) * -2 / edge, -1, 1)
    return TIME, amplitude * level


def window():
    return waveform.Window(2.7e-9, 2)


class Flat:
    """A buffer of no AM-PM and no delay."""

    def __call__(self, amplitude):
        return 0.0


def still(trim):
    return 0.0, 0.0


def model(path_i, path_q, law=None, buffer=None, trim_delays=still, response=None):
    """The model of two paths with each inverted path their negative."""
    paths = {("I", 0): path_i, ("I", 1): (path_i[0], -path_i[1]),
             ("Q", 0): path_q, ("Q", 1): (path_q[0], -path_q[1])}
    return carrier.Model(window(), paths, law or blocks.PairLaw([], [], []), buffer or Flat(), trim_delays,
                         response)


# ---------------------------------------------------------------------------
# Fundamental and limiter
# ---------------------------------------------------------------------------

def test_sine_reads_its_rising_crossing_and_amplitude():
    span = window()
    samples = span.sample(*sine(37e-12))
    assert waveform.phase_deg(span.fundamental(samples)) == pytest.approx(37 / 400 * 360, abs=1e-3)
    assert abs(span.fundamental(samples)) == pytest.approx(0.3, rel=1e-4)
    assert waveform.phase_deg(span.limited(samples)) == pytest.approx(37 / 400 * 360, abs=1e-3)
    assert abs(span.limited(samples)) == pytest.approx(4 / np.pi, rel=1e-4)


def test_later_waveform_reads_a_larger_phase():
    span = window()
    early = waveform.phase_deg(span.limited(span.sample(*trapezoid(20e-12))))
    late = waveform.phase_deg(span.limited(span.sample(*trapezoid(20e-12), delay=5e-12)))
    assert late - early == pytest.approx(5 / 400 * 360, abs=1e-3)
    assert waveform.delay_of(late - early) == pytest.approx(5e-12, abs=1e-16)


def test_limiter_ignores_a_dc_offset():
    span = window()
    centred = waveform.phase_deg(span.limited(span.sample(*sine(60e-12))))
    shifted = waveform.phase_deg(span.limited(span.sample(*sine(60e-12, offset=0.1))))
    assert shifted == pytest.approx(centred, abs=1e-3)


def test_limiter_needs_one_crossing_of_each_kind_per_period():
    span = window()
    time, value = sine(0.0)
    harmonic = value + 0.02 * np.sin(6 * np.pi * time / PERIOD)
    assert waveform.wrap(waveform.phase_deg(span.limited(span.sample(time, harmonic)))) == pytest.approx(0.0, abs=1e-3)
    with pytest.raises(ModelError, match="crosses zero"):
        span.limited(span.sample(time, 0.3 * np.sin(4 * np.pi * time / PERIOD)))
    with pytest.raises(ModelError, match="crosses zero"):
        span.limited(span.sample(time, np.full_like(time, 0.1)))


def test_window_outside_the_run_fails():
    time, value = sine(0.0)
    with pytest.raises(ModelError, match="does not cover"):
        waveform.Window(3.2e-9, 2).sample(time, value)
    with pytest.raises(ModelError, match="does not cover"):
        waveform.Window(2.7e-9, 2).sample(time, value, delay=-0.2e-9)
    with pytest.raises(ModelError, match="finite"):
        window().sample(time, np.where(time > 3e-9, np.nan, value))


# ---------------------------------------------------------------------------
# Harmonics and the linear path
# ---------------------------------------------------------------------------

def test_harmonics_read_their_level_and_phase():
    span = window()
    omega = span.omega
    samples = 0.05 + 0.3 * np.cos(omega * span.time - 0.4) + 0.02 * np.cos(3 * omega * (span.time - 10e-12))
    assert span.harmonic(samples, 0) == pytest.approx(0.05, abs=1e-9)
    assert span.harmonic(samples, 1) == pytest.approx(0.3 * np.exp(-0.4j), abs=1e-9)
    assert span.harmonic(samples, 2) == pytest.approx(0.0, abs=1e-9)
    # 10 ps later at the 3rd is 27 degrees of lag
    assert np.degrees(np.angle(span.harmonic(samples, 3))) == pytest.approx(-27.0, abs=1e-6)
    assert abs(span.harmonic(samples, 3)) == pytest.approx(0.02, abs=1e-9)
    with pytest.raises(ModelError, match="harmonic 400"):
        span.harmonic(samples, 400)
    with pytest.raises(ModelError, match="grid"):
        span.harmonic(samples[:-1], 1)


def test_filter_passes_its_harmonics_and_drops_the_rest():
    span = window()
    omega = span.omega
    samples = 0.05 + 0.3 * np.sin(omega * span.time) + 0.02 * np.sin(3 * omega * span.time)
    filtered = span.filtered(samples, {1: 0.5 * np.exp(-0.5j), 3: 0.1j})
    expected = 0.15 * np.sin(omega * span.time - 0.5) + 0.002 * np.sin(3 * omega * span.time + np.pi / 2)
    assert np.max(np.abs(filtered - expected)) < 1e-9


def test_square_through_one_pole_crosses_where_its_exponential_does():
    # A square of period T through a pole tau crosses zero tau ln(1 + tanh(T / 4 tau))
    # after its edge, 44.23 degrees at 80 ps against the pole's 51.49 at the fundamental.
    span = window()
    delay = 37e-12
    carrier_wave = np.sin(span.omega * (span.time - delay))
    square = np.where(np.abs(carrier_wave) < 1e-9, 0.0, np.sign(carrier_wave))
    edge = waveform.phase_deg(span.limited(square))
    assert edge == pytest.approx(delay / PERIOD * 360, abs=1e-6)
    for tau, expected in ((80e-12, 44.2265), (40e-12, 24.7115)):
        assert np.degrees(span.omega * tau * np.log(1 + np.tanh(PERIOD / (4 * tau)))) == \
            pytest.approx(expected, abs=1e-4)
        response = {order: 1 / (1 + 1j * order * span.omega * tau) for order in range(1, 200, 2)}
        shift = waveform.phase_deg(span.limited(span.filtered(square, response))) - edge
        assert shift == pytest.approx(expected, abs=0.01)
        fundamental = waveform.phase_deg(span.limited(span.filtered(square, {1: response[1]}))) - edge
        assert fundamental == pytest.approx(np.degrees(np.arctan(span.omega * tau)), abs=1e-3)


def test_model_limits_the_sum_through_its_response():
    # a 3rd harmonic on each path bends the limiter; a response that drops it restores the ideal table
    def path(delay):
        turns = 2 * np.pi * (TIME - delay) / PERIOD
        return TIME, 0.3 * np.sin(turns) + 0.06 * np.sin(3 * turns)

    expected = np.array([ideal.code_phase(code) for code in range(128)])
    plain = model(path(0.0), path(PERIOD / 4))
    bent = np.max(np.abs(waveform.wrap(plain.phases(range(128), 4) - expected)))
    assert bent > 1.0
    lag = model(path(0.0), path(PERIOD / 4), response={1: 0.4 * np.exp(-1j * np.radians(100.0))})
    error = waveform.wrap(lag.phases(range(128), 4) - expected - 100.0)
    assert np.max(np.abs(error)) < 0.01


# ---------------------------------------------------------------------------
# Superposed paths
# ---------------------------------------------------------------------------

def test_sine_paths_90_degrees_apart_give_the_ideal_table_phases():
    # Q lags I by a quarter period; with a linear pair law the sum is the ideal mode's
    phases = model(sine(0.0), sine(PERIOD / 4)).phases(range(128), 4)
    expected = np.array([ideal.code_phase(code) for code in range(128)])
    error = waveform.wrap(phases - expected) / LSB
    assert np.max(np.abs(error)) < 0.01


def test_square_paths_hold_the_stronger_path_edge():
    # Two trapezoids a quarter period apart, edges not overlapping: the sum
    # crosses zero on the stronger path's edge, moved by edge x b / (2a).
    edge = 40e-12
    interpolator = model(trapezoid(0.0, edge), trapezoid(PERIOD / 4, edge))
    for code, units_b in ((3, 8), (8, 19), (24, 45)):
        weight_a, weight_b = 1 - units_b / 64, units_b / 64
        if weight_a > weight_b:
            shift = edge * weight_b / weight_a / 2
        else:
            shift = PERIOD / 4 - edge * weight_a / weight_b / 2
        assert interpolator.code_phase(code, 4).limited_deg == pytest.approx(shift / PERIOD * 360, abs=2e-3), code
    # the fundamental's phase of the same sum is far from the limiter's
    summed = interpolator.summed(8, 4)
    assert waveform.phase_deg(interpolator.window.fundamental(summed)) > 15.0


def test_trim_delay_moves_only_its_path_with_its_sign():
    plain = model(sine(0.0), sine(PERIOD / 4))
    trimmed = model(sine(0.0), sine(PERIOD / 4), trim_delays=lambda trim: (0.0, (trim - 4) * 0.5e-12))
    for code in (0, 64):
        assert trimmed.code_phase(code, 7).phase_deg == pytest.approx(plain.code_phase(code, 7).phase_deg, abs=1e-6)
    for code in (32, 96):
        moved = trimmed.code_phase(code, 7).phase_deg - plain.code_phase(code, 7).phase_deg
        assert moved == pytest.approx(1.5 / 400 * 360, abs=1e-3)
        moved = trimmed.code_phase(code, 0).phase_deg - plain.code_phase(code, 0).phase_deg
        assert moved == pytest.approx(-2.0 / 400 * 360, abs=1e-3)
    assert trimmed.boundary_steps(7)[0] == pytest.approx(90 + 1.35, abs=1e-3)
    assert trimmed.boundary_steps(7)[1] == pytest.approx(90 - 1.35, abs=1e-3)


def test_chosen_trim_cancels_the_skew():
    # Q lags by 90 + 1.2 degrees at trim 4 and the trim takes 0.5 degree a code off it
    skew = 1.2 / 360 * PERIOD
    step = 0.5 / 360 * PERIOD
    interpolator = model(sine(0.0), sine(PERIOD / 4 + skew), trim_delays=lambda trim: (0.0, (4 - trim) * step))
    assert interpolator.chosen_trim() == 6
    assert interpolator.quadrature_error(6) == pytest.approx(0.2, abs=1e-3)
    late = model(sine(0.0), sine(PERIOD / 4 - skew), trim_delays=lambda trim: (0.0, (4 - trim) * step))
    assert late.chosen_trim() == 2


def test_buffer_delay_follows_the_amplitude():
    interpolator = model(sine(0.0), sine(PERIOD / 4), buffer=lambda amplitude: 100.0 * amplitude)
    single, middle = interpolator.code_phase(0, 4), interpolator.code_phase(16, 4)
    assert single.amplitude == pytest.approx(0.3, rel=1e-4)
    assert middle.amplitude == pytest.approx(0.3 / np.sqrt(2), rel=1e-4)
    assert single.phase_deg == pytest.approx(30.0, abs=1e-3)
    assert middle.phase_deg == pytest.approx(45.0 + 30.0 / np.sqrt(2), abs=1e-3)


def test_missing_path_fails():
    paths = {("I", 0): sine(0.0), ("I", 1): sine(PERIOD / 2), ("Q", 0): sine(PERIOD / 4)}
    with pytest.raises(ModelError, match="-Q"):
        carrier.Model(window(), paths, blocks.PairLaw([], [], []), Flat(), still)


def test_path_keys_follow_the_table():
    assert [carrier.path_key(code) for code in (0, 32, 64, 96)] == [("I", 0), ("Q", 0), ("I", 1), ("Q", 1)]
    with pytest.raises(ModelError, match="no single path"):
        carrier.path_key(8)
