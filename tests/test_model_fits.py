# ---------------------------------------------------------------------------
# test_model_fits.py : tests of the pair law, AM-PM, trim and figures
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, carrier, waveform  # noqa: E402
from model.waveform import ModelError  # noqa: E402

LSB = 2.8125
PHASE = np.linspace(0, 4 * np.pi, 1601)
# square-ish paths with a DC and a second harmonic, so that no fit can lean on sinusoids
PATH_I = np.tanh(3 * np.cos(PHASE)) + 0.05 + 0.1 * np.cos(2 * PHASE)
PATH_Q = np.tanh(3 * np.sin(PHASE)) - 0.03


# ---------------------------------------------------------------------------
# Pair law
# ---------------------------------------------------------------------------

def test_pair_fit_recovers_known_weights():
    for weight_a, weight_b in ((0.72, 0.31), (0.31, 0.72), (0.0, 1.0)):
        a, b, residual = blocks.pair_weights(weight_a * PATH_I + weight_b * PATH_Q, PATH_I, PATH_Q)
        assert (a, b) == pytest.approx((weight_a, weight_b), abs=1e-9)
        assert residual < 1e-9


def test_pair_fit_reports_what_the_paths_cannot_make():
    extra = 0.1 * np.sin(3 * PHASE)
    summed = 0.5 * PATH_I + 0.5 * PATH_Q
    _, _, residual = blocks.pair_weights(summed + extra, PATH_I, PATH_Q)
    assert residual == pytest.approx(np.sqrt(np.mean(extra ** 2) / np.mean((summed + extra) ** 2)), rel=0.05)


def test_pair_fit_fails_when_singular():
    with pytest.raises(ModelError, match="singular"):
        blocks.pair_weights(PATH_I, PATH_I, 2 * PATH_I)
    with pytest.raises(ModelError, match="singular"):
        blocks.pair_weights(PATH_I, PATH_I, np.zeros_like(PATH_I))
    with pytest.raises(ModelError, match="one grid"):
        blocks.pair_weights(PATH_I, PATH_I, PATH_Q[:-1])


def test_pair_law_holds_its_ends_and_fitted_counts():
    counts = [19, 32, 45]

    def bent_a(n):
        return 1 - n / 64 + 0.3 * n * (64 - n) * (n - 20) / 64 ** 3

    def bent_b(n):
        return n / 64 - 0.2 * n * (64 - n) / 64 ** 2

    law = blocks.PairLaw(counts, [bent_a(n) for n in counts], [bent_b(n) for n in counts])
    assert law.weights(0) == pytest.approx((1.0, 0.0))
    assert law.weights(64) == pytest.approx((0.0, 1.0))
    # a not-a-knot spline through five points holds any cubic exactly
    for n in (3, 11, 26, 37, 61):
        assert law.weights(n) == pytest.approx((bent_a(n), bent_b(n)), abs=1e-12)
    assert blocks.PairLaw([], [], []).weights(16) == pytest.approx((0.75, 0.25))


def test_pair_law_refuses_bad_counts():
    with pytest.raises(ModelError):
        blocks.PairLaw([0, 32], [1.0, 0.5], [0.0, 0.5])
    with pytest.raises(ModelError):
        blocks.PairLaw([32, 32], [0.5, 0.5], [0.5, 0.5])
    with pytest.raises(ModelError):
        blocks.PairLaw([32], [np.nan], [0.5])
    with pytest.raises(ModelError):
        blocks.PairLaw([32], [0.5], [0.5]).weights(65)


# ---------------------------------------------------------------------------
# Buffer AM-PM and trim delays
# ---------------------------------------------------------------------------

def test_buffer_line_recovers_known_slope():
    amplitudes = np.array([0.317, 0.317, 0.247, 0.228, 0.247])
    buffer = blocks.BufferDelay(amplitudes, 58.0 - 20.0 * (amplitudes - 0.3))
    assert buffer(0.3) == pytest.approx(58.0, abs=1e-9)
    assert buffer(0.2) == pytest.approx(60.0, abs=1e-9)
    assert np.max(np.abs(buffer.residuals)) < 1e-9


def test_buffer_line_across_180_degrees():
    amplitudes = np.array([0.2, 0.3, 0.4])
    buffer = blocks.BufferDelay(amplitudes, [181.0, 179.0, -183.0])
    assert buffer(0.3) % 360.0 == pytest.approx(179.0, abs=1e-9)
    assert buffer(0.4) - buffer(0.3) == pytest.approx(-2.0, abs=1e-9)


def test_buffer_line_needs_a_spread_of_amplitudes():
    with pytest.raises(ModelError, match="singular"):
        blocks.BufferDelay([0.3, 0.3, 0.301], [56.0, 57.0, 58.0])
    with pytest.raises(ModelError):
        blocks.BufferDelay([0.3], [56.0])


def test_trim_delays_are_linear_between_the_codes_run():
    delays = blocks.TrimDelays([4, 0, 7], [0.0, 1.2e-12, -0.9e-12], [0.0, -1.0e-12, 0.6e-12])
    assert delays(4) == pytest.approx((0.0, 0.0))
    assert delays(2) == pytest.approx((0.6e-12, -0.5e-12))
    assert delays(6) == pytest.approx((-0.6e-12, 0.4e-12))
    with pytest.raises(ModelError):
        delays(8)
    with pytest.raises(ModelError, match="0 and 7"):
        blocks.TrimDelays([0, 4], [0.0, 0.0], [0.0, 0.0])


# ---------------------------------------------------------------------------
# Buffer linear path
# ---------------------------------------------------------------------------

WINDOW = waveform.Window(2.7e-9, 2)
ORDERS = (1, 3, 5)
TAU = 80e-12


def single_pole(order, tau=TAU):
    return 1 / (1 + 1j * order * WINDOW.omega * tau)


def odd_wave(levels, angles_deg, response=lambda order: 1.0):
    """Odd harmonics of the carrier on the window's grid, each through a known gain."""
    wave = np.zeros_like(WINDOW.time)
    for order, level, angle in zip(ORDERS, levels, angles_deg):
        gain = response(order)
        wave += abs(gain) * level * np.cos(order * WINDOW.omega * WINDOW.time + np.radians(angle) + np.angle(gain))
    return wave


RUN_LEVELS = [((0.22, 0.003, 0.0004), (10.0, 40.0, -70.0)),
              ((0.17, 0.0025, 0.0003), (75.0, 200.0, 15.0)),
              ((0.16, 0.0001, 0.0002), (-40.0, 120.0, 160.0))]


def harmonics(waves):
    return [[WINDOW.harmonic(wave, order) for order in ORDERS] for wave in waves]


def test_linear_path_recovers_a_known_filter():
    summed = [odd_wave(*run) for run in RUN_LEVELS]
    limiter = [odd_wave(*run, response=single_pole) for run in RUN_LEVELS]
    path = blocks.LinearPath(ORDERS, harmonics(summed), harmonics(limiter))
    for order, gain, angle in zip(ORDERS, path.gains, path.phases_deg()):
        # a single pole of 80 ps lags 51.5, 75.1 and 81.0 degrees at the 1st, 3rd and 5th
        assert abs(gain) == pytest.approx(1 / np.hypot(1, order * WINDOW.omega * TAU), rel=1e-6)
        assert angle == pytest.approx(-np.degrees(np.arctan(order * WINDOW.omega * TAU)), abs=1e-4)
    assert path.phases_deg()[0] == pytest.approx(-51.49, abs=0.01)
    assert np.max(path.residuals) < 1e-6
    filtered = WINDOW.filtered(summed[1], path.response())
    assert np.max(np.abs(filtered - limiter[1])) < 1e-9


def test_linear_path_residual_reads_a_nonlinear_part():
    # a run whose limiter input holds 0.5 mV at the 3rd, which its summing node lacks
    runs = [RUN_LEVELS[1], RUN_LEVELS[2], ((0.2, 0.0, 0.0003), (0.0, 0.0, 30.0))]
    summed = [odd_wave(*run) for run in runs]
    limiter = [odd_wave(*run, response=single_pole) for run in runs]
    limiter[2] = limiter[2] + 0.0005 * np.cos(3 * WINDOW.omega * WINDOW.time)
    path = blocks.LinearPath(ORDERS, harmonics(summed), harmonics(limiter))
    assert path.gains[1] == pytest.approx(single_pole(3), abs=1e-6)
    filtered = abs(single_pole(3)) * np.hypot(0.0025, 0.0001)
    assert path.residuals[1] == pytest.approx(0.0005 / np.hypot(0.0005, filtered), rel=1e-4)
    assert path.residuals[0] < 1e-6 and path.residuals[2] < 1e-6


def test_linear_path_fails_when_singular_or_garbled():
    summed = harmonics([odd_wave(*run) for run in RUN_LEVELS])
    limiter = harmonics([odd_wave(*run, response=single_pole) for run in RUN_LEVELS])
    bare = [[row[0], 0.0, row[2]] for row in summed]
    with pytest.raises(ModelError, match="no harmonic 3 .* singular"):
        blocks.LinearPath(ORDERS, bare, limiter)
    broken = [row[:] for row in limiter]
    broken[1][2] = complex(np.nan, 0.0)
    with pytest.raises(ModelError, match="not finite"):
        blocks.LinearPath(ORDERS, summed, broken)
    with pytest.raises(ModelError, match="at least two runs"):
        blocks.LinearPath(ORDERS, summed, limiter[:2])
    with pytest.raises(ModelError, match="at least two runs"):
        blocks.LinearPath(ORDERS, summed[:1], limiter[:1])
    with pytest.raises(ModelError, match="distinct"):
        blocks.LinearPath((1, 3, 3), summed, limiter)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def inl_of(errors_lsb, offset_deg=0.0):
    codes = np.arange(128)
    phases = (codes * LSB + offset_deg + np.asarray(errors_lsb) * LSB) % 360.0
    return carrier.inl(phases, codes)


def test_inl_picks_the_worst_either_way():
    errors = np.zeros(128)
    errors[9], errors[70] = 0.9, -0.3
    deviation, worst = inl_of(errors)
    assert worst == pytest.approx(0.6, abs=1e-9)
    assert int(np.argmax(np.abs(deviation))) in (9, 70)
    deviation, swapped = inl_of(-errors, offset_deg=200.0)
    assert swapped == pytest.approx(0.6, abs=1e-9)
    errors[9], errors[70] = 0.3, -1.4
    assert inl_of(errors, offset_deg=359.0)[1] == pytest.approx(0.85, abs=1e-9)
    assert inl_of(errors[::-1])[1] == pytest.approx(0.85, abs=1e-9)


def test_inl_of_the_ideal_transfer_is_zero_whatever_the_offset():
    assert inl_of(np.zeros(128), offset_deg=123.4)[1] == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ModelError):
        carrier.inl([1.0, np.nan], [0, 1])


def test_agreement_removes_the_mean_and_picks_the_worst_either_way():
    measured = np.array([10.0, 21.0, 32.0, 43.0, 54.0, 65.0, 76.0, 87.0, 358.0])
    offsets = np.full(9, 2.0)
    offsets[1], offsets[5] = 2.9, 1.7
    difference, worst = carrier.agreement((measured + offsets) % 360.0, measured)
    assert worst == pytest.approx(0.9 - 0.6 / 9, abs=1e-4)
    assert int(np.argmax(np.abs(difference))) == 1
    offsets[1], offsets[5] = 1.1, 2.3
    difference, worst = carrier.agreement((measured + offsets) % 360.0, measured)
    assert worst == pytest.approx(0.9 - 0.6 / 9, abs=1e-4)
    assert difference[1] < 0
    with pytest.raises(ModelError):
        carrier.agreement([1.0, 2.0], [1.0])
