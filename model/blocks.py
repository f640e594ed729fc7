# ---------------------------------------------------------------------------
# blocks.py : pair law, buffer AM-PM and trim skew from block runs
# ---------------------------------------------------------------------------

import numpy as np
from scipy.interpolate import CubicSpline

from model import table
from model.waveform import ModelError

# columns of a least-squares problem closer to parallel than this are singular
SINGULAR = 1e-6


# ---------------------------------------------------------------------------
# Pair law
# ---------------------------------------------------------------------------

def pair_weights(summed, path_i, path_q):
    """Weights a, b and relative rms residual of summed = a path_i + b path_q."""
    summed, path_i, path_q = (np.asarray(wave, dtype=float) for wave in (summed, path_i, path_q))
    if not summed.shape == path_i.shape == path_q.shape or summed.ndim != 1:
        raise ModelError("the sum and the paths must lie on one grid")
    paths = np.column_stack([path_i, path_q])
    singular = np.linalg.svd(paths, compute_uv=False)
    if not singular[-1] > SINGULAR * singular[0]:
        raise ModelError("the paths are parallel or zero, so the pair-law fit is singular")
    (weight_a, weight_b), *_ = np.linalg.lstsq(paths, summed, rcond=None)
    residual = summed - paths @ np.array([weight_a, weight_b])
    scale = np.sqrt(np.mean(summed ** 2))
    if not scale > 0:
        raise ModelError("the summed waveform is zero")
    return float(weight_a), float(weight_b), float(np.sqrt(np.mean(residual ** 2)) / scale)


class PairLaw:
    """Weights a(n), b(n) of the two paths with n units on pair B.

    A alone (n = 0) is a = 1, b = 0 and B alone (n = N) is a = 0, b = 1 by
    definition of the paths. Between the fitted counts each weight follows a
    cubic spline through them and the two ends, with not-a-knot end
    conditions.
    """

    def __init__(self, counts, weights_a, weights_b, units=table.UNITS):
        counts = np.asarray(counts, dtype=float)
        if counts.size != len(weights_a) or counts.size != len(weights_b):
            raise ModelError("each fitted count needs both weights")
        if counts.size and (np.min(counts) <= 0 or np.max(counts) >= units or len(set(counts)) != counts.size):
            raise ModelError(f"fitted counts must be distinct and between 0 and {units}")
        order = np.argsort(counts)
        self.counts = np.concatenate(([0.0], counts[order], [float(units)]))
        self.a = np.concatenate(([1.0], np.asarray(weights_a, dtype=float)[order], [0.0]))
        self.b = np.concatenate(([0.0], np.asarray(weights_b, dtype=float)[order], [1.0]))
        if not (np.all(np.isfinite(self.a)) and np.all(np.isfinite(self.b))):
            raise ModelError("a fitted weight is not finite")
        self.units = units
        self.spline_a = CubicSpline(self.counts, self.a)
        self.spline_b = CubicSpline(self.counts, self.b)

    def weights(self, units_b):
        if not 0 <= units_b <= self.units:
            raise ModelError(f"{units_b} units on pair B is outside 0 to {self.units}")
        return float(self.spline_a(units_b)), float(self.spline_b(units_b))


# ---------------------------------------------------------------------------
# Buffer AM-PM
# ---------------------------------------------------------------------------

class BufferDelay:
    """The buffer's delay in degrees as a straight line in the summing node's
    carrier amplitude, fitted by least squares."""

    def __init__(self, amplitudes, delays_deg):
        amplitudes = np.asarray(amplitudes, dtype=float)
        delays = np.asarray(delays_deg, dtype=float)
        if amplitudes.shape != delays.shape or amplitudes.ndim != 1 or amplitudes.size < 2:
            raise ModelError("the AM-PM fit needs an amplitude and a delay for each of at least two runs")
        if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(delays)) and np.all(amplitudes > 0)):
            raise ModelError("an amplitude or delay is not finite, or an amplitude is not positive")
        # unwrap about the mean, so that delays near +-180 degrees fit as one line
        centre = np.degrees(np.angle(np.mean(np.exp(1j * np.radians(delays)))))
        delays = centre + (delays - centre + 180.0) % 360.0 - 180.0
        self.reference = float(np.mean(amplitudes))
        spread = amplitudes / self.reference - 1.0
        if np.ptp(spread) < 0.01:
            raise ModelError("the runs' amplitudes lie within 1 % of each other, so the AM-PM fit is singular")
        columns = np.column_stack([np.ones_like(spread), spread])
        (self.delay_deg, self.slope_deg), *_ = np.linalg.lstsq(columns, delays, rcond=None)
        self.residuals = delays - columns @ np.array([self.delay_deg, self.slope_deg])

    def __call__(self, amplitude):
        return float(self.delay_deg + self.slope_deg * (amplitude / self.reference - 1.0))


# ---------------------------------------------------------------------------
# Buffer linear path
# ---------------------------------------------------------------------------

class LinearPath:
    """Response H of the buffer's linear stages at the carrier's harmonics.

    At each order k, H(k) is the least-squares ratio of the limiter input's
    harmonic to the summing node's over the runs, G(r, k) = H(k) S(r, k).
    The residual of an order is the rms of G - H S over the runs against
    the rms of G.
    """

    def __init__(self, orders, summed, limiter):
        orders = [int(order) for order in orders]
        summed, limiter = np.asarray(summed, dtype=complex), np.asarray(limiter, dtype=complex)
        if not orders or len(set(orders)) != len(orders) or min(orders) < 0:
            raise ModelError("the linear path needs distinct harmonic orders")
        if summed.shape != limiter.shape or summed.ndim != 2 or summed.shape[1] != len(orders) \
                or summed.shape[0] < 2:
            raise ModelError("the linear path needs both harmonics at each order of at least two runs")
        if not (np.all(np.isfinite(summed)) and np.all(np.isfinite(limiter))):
            raise ModelError("a harmonic of the linear path's runs is not finite")

        # an order that the summing node hardly holds in any run cannot be fitted
        power = np.sum(np.abs(summed) ** 2, axis=0)
        floor = SINGULAR * np.max(np.abs(summed[:, orders.index(1)] if 1 in orders else summed)) ** 2
        weak = [order for order, level in zip(orders, power) if not level > floor]
        if weak:
            raise ModelError(f"the summing node holds no harmonic {', '.join(map(str, weak))} "
                             "in any run, so the linear path's fit is singular")

        self.orders = orders
        self.gains = np.sum(np.conj(summed) * limiter, axis=0) / power
        misfit = np.sum(np.abs(limiter - summed * self.gains) ** 2, axis=0)
        level = np.sum(np.abs(limiter) ** 2, axis=0)
        # a limiter input without the harmonic is fitted exactly by a gain of 0
        self.residuals = np.sqrt(np.divide(misfit, level, out=np.zeros_like(misfit), where=level > 0))

    def response(self):
        return dict(zip(self.orders, self.gains))

    def phases_deg(self):
        return np.degrees(np.angle(self.gains))


# ---------------------------------------------------------------------------
# Divider skew per trim code
# ---------------------------------------------------------------------------

class TrimDelays:
    """Delay of the I and Q paths at each trim code against the base trim code.

    Between the trim codes that were run, each path's delay is interpolated
    linearly in the trim code.
    """

    def __init__(self, trims, delays_i, delays_q, codes=8):
        trims = np.asarray(trims, dtype=float)
        if trims.size < 2 or len(set(trims)) != trims.size or len(delays_i) != trims.size \
                or len(delays_q) != trims.size:
            raise ModelError("the trim fit needs both delays at each of at least two distinct trim codes")
        if trims.min() != 0 or trims.max() != codes - 1:
            raise ModelError(f"the trim codes run must include 0 and {codes - 1}")
        order = np.argsort(trims)
        self.trims = trims[order]
        self.delay_i = np.asarray(delays_i, dtype=float)[order]
        self.delay_q = np.asarray(delays_q, dtype=float)[order]
        if not (np.all(np.isfinite(self.delay_i)) and np.all(np.isfinite(self.delay_q))):
            raise ModelError("a trim delay is not finite")
        self.codes = codes

    def __call__(self, trim):
        if trim not in range(self.codes):
            raise ModelError(f"trim code {trim} is not one of 0 to {self.codes - 1}")
        return float(np.interp(trim, self.trims, self.delay_i)), float(np.interp(trim, self.trims, self.delay_q))
