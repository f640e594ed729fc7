# ---------------------------------------------------------------------------
# carrier.py : carrier phase of every code from superposed path waveforms
# ---------------------------------------------------------------------------
"""The summing node of code c, with n units on pair B and signs sign_i and
sign_q from the decoder's table, is

    s(t) = a(n) p_I(t - d_I) + b(n) p_Q(t - d_Q)

where p_I is the path waveform of A alone (+I or -I by sign_i), p_Q that of
B alone (+Q or -Q by sign_q), a(n) and b(n) the pair law and d_I, d_Q the
paths' delays at the trim code. The buffer's linear stages H pass the
carrier's harmonics of s(t) that were fitted and drop the rest, and the
carrier's phase is that of an ideal limiter on their output, the fundamental
of sign((H s)(t)), plus the buffer's delay at the amplitude of the
fundamental of s(t). Without H the limiter acts on s(t) itself."""

import numpy as np

from model import table
from model.waveform import ModelError, circular_mean, phase_deg, wrap

LSB_DEG = 360.0 / 2 ** table.CODE_BITS
QUADRANT_CODES = tuple(range(0, 2 ** table.CODE_BITS, 2 ** table.FINE_BITS))


def path_key(code):
    """The path ("I" or "Q") and sign that a code holding one pair alone carries."""
    units_b, sign_i, sign_q = table.code_lines(code)
    if units_b == 0:
        return "I", sign_i
    if units_b == table.UNITS:
        return "Q", sign_q
    raise ModelError(f"code {code} holds {units_b} units on pair B, so it is no single path")


class CodePhase:
    def __init__(self, limited_deg, amplitude, buffer_deg):
        self.limited_deg = limited_deg
        self.amplitude = amplitude
        self.buffer_deg = buffer_deg
        self.phase_deg = (limited_deg + buffer_deg) % 360.0


class Model:
    """Phase of every code from the path waveforms of the base trim code.

    paths maps ("I", sign) and ("Q", sign) to a waveform (time, value) of
    the summing node; trim_delays gives (d_I, d_Q) at a trim code, and
    response the linear path's gain at each harmonic order it passes.
    """

    def __init__(self, window, paths, law, buffer, trim_delays, response=None):
        missing = [key for key in (("I", 0), ("I", 1), ("Q", 0), ("Q", 1)) if key not in paths]
        if missing:
            names = [("-" if sign else "+") + path for path, sign in missing]
            raise ModelError(f"no path waveform for {', '.join(names)}")
        self.window, self.paths, self.law = window, paths, law
        self.buffer, self.trim_delays = buffer, trim_delays
        self.response = response
        self.sampled = {}

    def path_waves(self, trim):
        if trim not in self.sampled:
            delay = dict(zip("IQ", self.trim_delays(trim)))
            self.sampled[trim] = {(path, sign): self.window.sample(*wave, delay=delay[path])
                                  for (path, sign), wave in self.paths.items()}
        return self.sampled[trim]

    def summed(self, code, trim):
        units_b, sign_i, sign_q = table.code_lines(code)
        weight_a, weight_b = self.law.weights(units_b)
        waves = self.path_waves(trim)
        return weight_a * waves["I", sign_i] + weight_b * waves["Q", sign_q]

    def limiter_input(self, summed):
        return summed if self.response is None else self.window.filtered(summed, self.response)

    def code_phase(self, code, trim):
        summed = self.summed(code, trim)
        amplitude = abs(self.window.fundamental(summed))
        limited = phase_deg(self.window.limited(self.limiter_input(summed)))
        return CodePhase(limited, amplitude, self.buffer(amplitude))

    def phases(self, codes, trim):
        return np.array([self.code_phase(code, trim).phase_deg for code in codes])

    def boundary_steps(self, trim):
        """Steps in degrees between the single-path codes, 0 to 32, 32 to 64, 64 to 96 and 96 to 0."""
        return boundary_steps(self.phases(QUADRANT_CODES, trim))

    def quadrature_error(self, trim):
        return float(np.max(np.abs(self.boundary_steps(trim) - 90.0)))

    def chosen_trim(self, trims=range(8)):
        """The trim code of least quadrature error, the lower one of a tie."""
        errors = [self.quadrature_error(trim) for trim in trims]
        return list(trims)[int(np.argmin(errors))]


def boundary_steps(phases):
    phases = np.asarray(phases, dtype=float)
    return (np.roll(phases, -1) - phases) % 360.0


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def inl(phases, codes):
    """Deviation of each phase from code x 1 LSB in LSB, and the largest one.

    The common offset removed is the best one for the largest deviation,
    which leaves the largest deviations above and below the line equal.
    """
    phases, codes = np.asarray(phases, dtype=float), np.asarray(codes)
    if phases.shape != codes.shape or phases.ndim != 1 or phases.size < 2 or not np.all(np.isfinite(phases)):
        raise ModelError("INL needs a finite phase for each of at least two codes")
    raw = wrap(phases - codes * LSB_DEG)
    deviation = wrap(raw - circular_mean(raw))
    deviation -= (deviation.max() + deviation.min()) / 2
    return deviation / LSB_DEG, float(np.max(np.abs(deviation)) / LSB_DEG)


def agreement(model_deg, measured_deg):
    """Model minus transistor phase of each code with their mean difference removed, and the largest in degrees."""
    model_deg, measured_deg = np.asarray(model_deg, dtype=float), np.asarray(measured_deg, dtype=float)
    if model_deg.shape != measured_deg.shape or model_deg.ndim != 1 or model_deg.size < 2 \
            or not (np.all(np.isfinite(model_deg)) and np.all(np.isfinite(measured_deg))):
        raise ModelError("the agreement needs a finite model and transistor phase for each of at least two codes")
    difference = wrap(model_deg - measured_deg)
    difference = wrap(difference - circular_mean(difference))
    return difference, float(np.max(np.abs(difference)))
