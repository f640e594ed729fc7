# ---------------------------------------------------------------------------
# waveform.py : carrier waveforms, fundamentals and the ideal limiter
# ---------------------------------------------------------------------------
"""A waveform is sampled on a uniform grid of whole carrier periods, so that
waveforms of different runs, which all start from the same clock source, add
sample by sample. A phase is that of the fundamental, placed so that a
square wave of 50 % duty reads the time of its rising edge as a fraction of
the carrier period, and a later waveform reads a larger phase."""

import numpy as np

CARRIER_PERIOD = 400e-12
POINTS_PER_PERIOD = 800


class ModelError(Exception):
    """The runs or values given cannot yield the model."""


def wrap(degrees):
    """Angles wrapped into -180 to +180 degrees."""
    return (np.asarray(degrees, dtype=float) + 180.0) % 360.0 - 180.0


def circular_mean(degrees):
    turns = np.exp(1j * np.radians(np.asarray(degrees, dtype=float)))
    if turns.size == 0 or abs(np.mean(turns)) < 1e-9:
        raise ModelError("the phases have no mean")
    return float(np.degrees(np.angle(np.mean(turns))))


class Window:
    """Whole carrier periods from start, on a uniform grid that holds both ends."""

    def __init__(self, start, periods, period=CARRIER_PERIOD, points=POINTS_PER_PERIOD):
        if periods < 1 or points < 8:
            raise ModelError("a window needs at least one period of at least eight points")
        self.start, self.periods, self.period = float(start), int(periods), float(period)
        self.stop = self.start + self.periods * self.period
        self.time = np.linspace(self.start, self.stop, self.periods * points + 1)
        self.omega = 2 * np.pi / self.period

    def sample(self, time, value, delay=0.0):
        """The waveform delayed by delay, on the grid."""
        time = np.asarray(time, dtype=float)
        value = np.asarray(value, dtype=float)
        if time.ndim != 1 or time.shape != value.shape or time.size < 2:
            raise ModelError("time and value must be two equal rows of at least two points")
        if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value)) and np.all(np.diff(time) > 0)):
            raise ModelError("a waveform must be finite with its time strictly increasing")
        if time[0] > self.start - delay or time[-1] < self.stop - delay:
            raise ModelError(f"the waveform does not cover {(self.start - delay) * 1e9:.3f} to "
                             f"{(self.stop - delay) * 1e9:.3f} ns")
        return np.interp(self.time - delay, time, value)

    def harmonic(self, samples, order):
        """Complex amplitude c of the carrier's harmonic of the given order in
        the samples, which hold Re(c exp(j order w t)) of it (trapezoidal
        rule); order 0 gives the mean."""
        samples = np.asarray(samples, dtype=float)
        if samples.shape != self.time.shape:
            raise ModelError("the samples do not lie on the window's grid")
        if order not in range(self.time.size // (2 * self.periods)):
            raise ModelError(f"harmonic {order} is not one the window's grid can hold")
        product = samples * np.exp(-1j * order * self.omega * self.time)
        integral = np.sum(product[1:] + product[:-1]) / 2 * (self.time[1] - self.time[0])
        return (1 if order == 0 else 2) * integral / (self.stop - self.start)

    def fundamental(self, samples):
        """Complex amplitude of the carrier in the samples."""
        return self.harmonic(samples, 1)

    def filtered(self, samples, response):
        """The samples through a linear response given at the carrier's
        harmonics as {order: complex gain}; harmonics not given are dropped."""
        filtered = np.zeros_like(self.time)
        for order, gain in response.items():
            coefficient = gain * self.harmonic(samples, order)
            filtered += np.real(coefficient * np.exp(1j * order * self.omega * self.time))
        return filtered

    def limited(self, samples):
        """Complex amplitude of the carrier in sign(samples), the output of an
        ideal limiter, exact between zero crossings interpolated on the grid.

        The sum must cross zero rising and falling once in every period, so
        that the limiter gives a carrier: the crossings alternate, and each
        lies 0.75 to 1.25 periods after the one before of its kind.
        """
        samples = np.asarray(samples, dtype=float)
        if samples.shape != self.time.shape:
            raise ModelError("the samples do not lie on the window's grid")
        above = samples > 0
        index = np.nonzero(above[:-1] != above[1:])[0]
        low, high = samples[index], samples[index + 1]
        crossings = self.time[index] + low / (low - high) * (self.time[index + 1] - self.time[index])
        check_carrier(crossings, ~above[index], self.periods, self.period)

        # sign(s) is constant between crossings
        bounds = np.concatenate(([self.start], crossings, [self.stop]))
        levels = np.where(np.concatenate(([above[0]], ~above[index])), 1.0, -1.0)
        turns = np.exp(-1j * self.omega * bounds)
        integral = np.sum(levels * (turns[:-1] - turns[1:])) / (1j * self.omega)
        return 2 * integral / (self.stop - self.start)


def check_carrier(crossings, rising, periods, period):
    """Fail unless the crossings make a carrier of the given whole periods.

    A crossing that lies on both ends of the window within rounding counts
    twice, so one kind may hold one crossing more than the periods.
    """
    rising = np.asarray(rising, dtype=bool)
    counts = np.count_nonzero(rising), np.count_nonzero(~rising)
    gaps = [np.diff(crossings[rising == kind]) / period for kind in (True, False)]
    if min(counts) < periods or max(counts) > periods + 1 or np.any(rising[1:] == rising[:-1]) \
            or any(np.any(np.abs(gap - 1.0) > 0.25) for gap in gaps):
        raise ModelError(f"the sum crosses zero {counts[0]} times rising and {counts[1]} times falling "
                         f"in {periods} carrier periods, not once each a period")


def phase_deg(phasor):
    """Phase of a fundamental, in degrees from 0 to 360, placed at a square wave's rising edge."""
    if not abs(phasor) > 0:
        raise ModelError("the waveform has no fundamental")
    return float((-np.degrees(np.angle(phasor)) - 90.0) % 360.0)


def delay_of(phase_deg_value, period=CARRIER_PERIOD):
    """A phase change in degrees as a time in seconds."""
    return float(wrap(phase_deg_value)) / 360.0 * period
