# ---------------------------------------------------------------------------
# phase.py : edge, phase and settling measurements of the carrier
# ---------------------------------------------------------------------------
"""Phase measurements shared by the testbenches' post scripts.

Phase is the phase of the output's fundamental at 2.5 GHz over whole
carrier periods, against the bench's 5 GHz source, placed so that a square
wave of 50 % duty reads the time of its rising crossing of vdd/2 as a
fraction of the 400 ps carrier period. A later carrier is a larger phase, so
the ideal phase of code c is c x 2.8125 degrees. Settling and start-up follow
the carrier edge by edge, both edges for settling and the rising one for
start-up.
"""

import math

import numpy as np

CARRIER_PERIOD = 400e-12
LSB_DEG = 360.0 / 128


class MeasurementError(Exception):
    """The waveform or the list given cannot yield the figure."""


# Waveform files

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if not header or header[0] != "time":
        raise MeasurementError(f"{path}: no header line starting with 'time'")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasurementError(f"{path}: a line is not all numbers") from None
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 2:
        raise MeasurementError(f"{path}: ragged or too short")
    # ngspice writes a breakpoint twice at the same time; the later point is kept
    time = data[:, header.index("time")]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    data = data[np.append(np.diff(time) > 0, True)]
    columns = {name: data[:, header.index(name)] for name in ["time", *names]}
    check_waveform(columns["time"], *(columns[name] for name in names))
    return columns


def check_waveform(time, *values):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasurementError("a waveform needs at least two points")
    for value in values:
        if np.shape(value) != time.shape:
            raise MeasurementError("time and value lengths differ")
        if not np.all(np.isfinite(value)):
            raise MeasurementError("a value is not finite")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")


# Edges

def crossings(time, value, level, rising=True, start=None, stop=None):
    """Times at which value crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    check_waveform(time, value)
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    low, high = value[index], value[index + 1]
    times = time[index] + (level - low) / (high - low) * (time[index + 1] - time[index])
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times <= stop]
    return times


def last_edge(edges, stop):
    """The last edge at or before stop."""
    before = np.asarray(edges)[np.asarray(edges) <= stop]
    if len(before) == 0:
        raise MeasurementError(f"no edge before {stop:.4g} s")
    return float(before[-1])


# Carrier's fundamental

class Carrier:
    """Phase of the fundamental, duty and rising-edge phase over whole periods."""

    def __init__(self, phase_deg, duty_pct, rising_deg, periods):
        self.phase_deg = phase_deg
        self.duty_pct = duty_pct
        self.rising_deg = rising_deg
        self.periods = periods

    def __str__(self):
        return f"phase {self.phase_deg:8.3f} deg duty {self.duty_pct:5.1f} % rising edge {self.rising_deg:8.3f} deg"


def fundamental(time, value, level, start, stop, period=CARRIER_PERIOD):
    """The carrier over the last whole periods between start and stop.

    The phase is that of the fundamental, placed so that a square wave of
    50 % duty reads the phase of its rising edge, and a later carrier reads a
    larger phase. A DC or duty change moves the rising and falling edges apart
    and leaves it in place. Every carrier period of the window must hold
    exactly one rising and one falling crossing of level: the crossings
    alternate, each lies 0.75 to 1.25 periods after the one before of its
    kind, and each end of the window lies within 1.05 periods of a crossing
    of each kind. Periods are counted from the carrier's own crossings, so
    an edge that a slowly moving carrier carries across a period boundary of
    the window does not fail the read, and a missing pulse or a glitch does.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    check_waveform(time, value)
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasurementError(f"no whole carrier period between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    first = stop - count * period
    if first < time[0] or stop > time[-1]:
        raise MeasurementError(f"the waveform does not cover {first * 1e9:.3f} to {stop * 1e9:.3f} ns")

    # window with its ends interpolated
    inside = (time > first) & (time < stop)
    t = np.concatenate(([first], time[inside], [stop]))
    v = np.concatenate(([np.interp(first, time, value)], value[inside], [np.interp(stop, time, value)]))

    # one rising and one falling crossing in every carrier period
    rises = crossings(t, v, level, True)
    falls = crossings(t, v, level, False)
    check_periods(rises, falls, first, stop, period, level)

    # exact integral of the piecewise-linear waveform against exp(-j w t)
    omega = 2 * np.pi / period
    turn = np.exp(-1j * omega * t)
    slope = np.diff(v) / np.diff(t)
    integral = np.sum((v[1:] * turn[1:] - v[:-1] * turn[:-1]) * 1j / omega + slope * (turn[1:] - turn[:-1]) / omega ** 2)
    if abs(integral) < 1e-6 * (np.max(v) - np.min(v)) * count * period:
        raise MeasurementError("the carrier has no fundamental")
    centre = -np.angle(integral) / omega
    phase_deg = float(((centre / period - 0.25) % 1.0) * 360.0)

    # time above level, from the crossings
    edges = sorted([(when, True) for when in rises] + [(when, False) for when in falls])
    high_time, since = 0.0, first if v[0] > level else None
    for when, up in edges:
        if up:
            since = when
        elif since is not None:
            high_time += when - since
            since = None
    if since is not None:
        high_time += stop - since
    rising_deg = circular_mean([edge_phase(when, period=period) for when in rises]) % 360.0
    return Carrier(phase_deg, 100.0 * high_time / (count * period), float(rising_deg), count)


# a crossing of each kind lies within this many periods of each end of the window
END_GAP = 1.05
# and 1 +- this many periods after the one before of its kind
PERIOD_SPREAD = 0.25


def check_periods(rises, falls, first, stop, period, level):
    """Fail unless every carrier period from first to stop holds one rising and one falling crossing."""
    if len(rises) == 0 or len(falls) == 0:
        raise MeasurementError(f"no {'rising' if len(rises) == 0 else 'falling'} crossing of {level:.3g} V "
                               f"from {first * 1e9:.3f} to {stop * 1e9:.3f} ns")
    kinds = [up for _, up in sorted([(when, True) for when in rises] + [(when, False) for when in falls])]
    if any(a == b for a, b in zip(kinds, kinds[1:])):
        raise MeasurementError(f"the crossings of {level:.3g} V from {first * 1e9:.3f} to {stop * 1e9:.3f} ns "
                               "do not alternate")
    for name, times in (("rising", rises), ("falling", falls)):
        gaps = np.diff(times) / period
        if times[0] - first > END_GAP * period or stop - times[-1] > END_GAP * period:
            raise MeasurementError(f"a carrier period from {first * 1e9:.3f} to {stop * 1e9:.3f} ns "
                                   f"holds no {name} crossing of {level:.3g} V")
        odd = np.nonzero(np.abs(gaps - 1.0) > PERIOD_SPREAD)[0]
        if len(odd):
            raise MeasurementError(f"{name} crossings of {level:.3g} V at {times[odd[0]] * 1e9:.3f} and "
                                   f"{times[odd[0] + 1] * 1e9:.3f} ns lie {gaps[odd[0]]:.2f} periods apart")


# Phase arithmetic

def edge_phase(edge_time, reference=0.0, period=CARRIER_PERIOD):
    """Phase in degrees, 0 to 360, of an edge against a reference edge."""
    return float(((edge_time - reference) / period) % 1.0 * 360.0)


def wrap(degrees):
    """Angles wrapped into -180 to +180 degrees."""
    return (np.asarray(degrees, dtype=float) + 180.0) % 360.0 - 180.0


def circular_mean(degrees):
    degrees = np.asarray(degrees, dtype=float)
    if degrees.size == 0:
        raise MeasurementError("no phases given")
    radians = np.radians(degrees)
    sine, cosine = np.mean(np.sin(radians)), np.mean(np.cos(radians))
    if math.hypot(sine, cosine) < 1e-9:
        raise MeasurementError("phases spread evenly around the circle have no mean")
    return math.degrees(math.atan2(sine, cosine))


def deviations(measured, codes):
    """Deviation of each phase from code x 1 LSB, about the circular mean, in degrees."""
    measured = np.asarray(measured, dtype=float)
    codes = np.asarray(codes)
    if measured.shape != codes.shape or measured.size == 0:
        raise MeasurementError("phases and codes differ in number")
    if not np.all(np.isfinite(measured)):
        raise MeasurementError("a phase is not finite")
    raw = wrap(measured - codes * LSB_DEG)
    return wrap(raw - circular_mean(raw))


def phase_error_lsb(measured, codes):
    """Largest deviation from the ideal transfer, mean removed, in LSB."""
    return float(np.max(np.abs(deviations(measured, codes))) / LSB_DEG)


def dnl_lsb(measured):
    """Largest deviation of a step between consecutive codes from 1 LSB, in LSB."""
    measured = np.asarray(measured, dtype=float)
    if measured.size < 2 or not np.all(np.isfinite(measured)):
        raise MeasurementError("DNL needs at least two finite phases")
    steps = wrap(np.diff(measured))
    return float(np.max(np.abs(steps - LSB_DEG)) / LSB_DEG)


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values to pick from")
    return float(values[np.argmax(np.abs(values))])


# Settling

def settle_time(edges, start, tolerance, final_count=4):
    """Time from start to the first edge from which every later edge is settled.

    edges maps an edge kind (rising, falling) to the times of that edge. An
    edge is settled when it lies, modulo the carrier period, within tolerance
    of the circular mean of the last final_count edges of its own kind.
    """
    marked = []
    for times in edges.values():
        times = np.asarray(times, dtype=float)
        times = np.sort(times[times > start])
        if len(times) <= final_count:
            raise MeasurementError("too few edges after the step to settle")
        turns = np.exp(2j * np.pi * times / CARRIER_PERIOD)
        final = np.angle(np.mean(turns[-final_count:])) / (2 * np.pi) * CARRIER_PERIOD
        error = (times - final + CARRIER_PERIOD / 2) % CARRIER_PERIOD - CARRIER_PERIOD / 2
        if np.any(np.abs(error[-final_count:]) > tolerance):
            raise MeasurementError("the edges had not settled by the end of the run")
        marked += [(time, abs(late) <= tolerance) for time, late in zip(times, error)]
    marked.sort()
    bad = [index for index, (_, good) in enumerate(marked) if not good]
    first_good = bad[-1] + 1 if bad else 0
    return marked[first_good][0] - start
