# ---------------------------------------------------------------------------
# phase.py : edge, phase and settling measurements of the carrier
# ---------------------------------------------------------------------------
"""Phase measurements shared by the testbenches' post scripts.

Phase is the time of the output's rising crossing of vdd/2 against the
bench's 5 GHz source, as a fraction of the 400 ps carrier period. A later
edge is a larger phase, so the ideal phase of code c is c x 2.8125 degrees.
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
