# ---------------------------------------------------------------------------
# test_phase.py : tests of the phase measurements
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import phase  # noqa: E402
from phase import LSB_DEG, MeasurementError  # noqa: E402

PERIOD = phase.CARRIER_PERIOD


def carrier(delay, stop=4e-9, step=2e-12, vdd=1.2):
    """A 2.5 GHz carrier with 30 ps edges, rising through vdd/2 at delay + n x 400 ps."""
    time = np.arange(0.0, stop, step)
    position = ((time - delay) / PERIOD + 0.25) % 1.0
    square = np.clip((np.abs(position - 0.5) - 0.25) * -PERIOD / 30e-12 + 0.5, 0, 1)
    return time, square * vdd


# Known phase

def test_rising_edge_of_known_delay():
    time, out = carrier(37e-12)
    edges = phase.crossings(time, out, 0.6)
    assert edges[0] == pytest.approx(37e-12, abs=0.05e-12)
    assert np.diff(edges) == pytest.approx(PERIOD, abs=0.05e-12)
    assert phase.edge_phase(edges[3]) == pytest.approx(37 / 400 * 360, abs=0.05)


def test_falling_edge_is_half_a_period_away():
    time, out = carrier(37e-12)
    falling = phase.crossings(time, out, 0.6, rising=False)
    assert phase.edge_phase(falling[2]) == pytest.approx(37 / 400 * 360 + 180, abs=0.05)


def test_later_edge_is_larger_phase():
    early = phase.edge_phase(phase.crossings(*carrier(10e-12), 0.6)[1])
    late = phase.edge_phase(phase.crossings(*carrier(13.125e-12), 0.6)[1])
    assert late - early == pytest.approx(LSB_DEG, abs=0.02)


def test_reference_and_period_are_used():
    assert phase.edge_phase(500e-12, reference=100e-12) == pytest.approx(0.0, abs=1e-9)
    assert phase.edge_phase(150e-12, period=200e-12) == pytest.approx(270.0)
    assert phase.edge_phase(150e-12) == pytest.approx(135.0)


def test_window_limits():
    time, out = carrier(0.0)
    edges = phase.crossings(time, out, 0.6, start=1e-9, stop=2.1e-9)
    assert edges == pytest.approx([1.2e-9, 1.6e-9, 2.0e-9], abs=0.05e-12)
    assert phase.last_edge(edges, 1.9e-9) == pytest.approx(1.6e-9, abs=0.05e-12)
    with pytest.raises(MeasurementError):
        phase.last_edge(edges, 0.5e-9)


# Carrier's fundamental

def pulses(centre, width, stop=4e-9, step=2e-12, vdd=1.2, edge=30e-12, missing=None, dc=0.0):
    """Trapezoids high for width at vdd/2, centred at centre + n x 400 ps."""
    time = np.arange(0.0, stop, step)
    offset = (time - centre + PERIOD / 2) % PERIOD - PERIOD / 2
    level = np.clip((width / 2 - np.abs(offset)) / edge + 0.5, 0, 1)
    if missing is not None:
        level[np.abs(time - missing) < PERIOD / 2] = 0.0
    return time, level * vdd + dc


def expected(centre):
    return (centre / PERIOD - 0.25) % 1.0 * 360.0


def test_square_reads_its_rising_edge():
    time, out = carrier(37e-12)
    read = phase.fundamental(time, out, 0.6, 2.3e-9, 3.5e-9)
    assert read.phase_deg == pytest.approx(37 / 400 * 360, abs=0.02)
    assert read.rising_deg == pytest.approx(37 / 400 * 360, abs=0.02)
    assert read.duty_pct == pytest.approx(50.0, abs=0.1)
    assert read.periods == 3


def test_duty_moves_the_edges_and_not_the_fundamental():
    centre = 250e-12
    for width, duty in ((160e-12, 40.0), (240e-12, 60.0)):
        read = phase.fundamental(*pulses(centre, width), 0.6, 2.3e-9, 3.5e-9)
        assert read.phase_deg == pytest.approx(expected(centre), abs=0.02)
        assert read.duty_pct == pytest.approx(duty, abs=0.1)
        assert read.rising_deg == pytest.approx((centre - width / 2) / PERIOD * 360.0, abs=0.02)


def test_either_edge_may_open_the_window():
    # the window 2.3 to 3.5 ns opens inside a pulse for one centre and between pulses for the other
    for centre in (2.3e-9 + 50e-12, 2.3e-9 + 250e-12):
        read = phase.fundamental(*pulses(centre, 140e-12), 0.6, 2.3e-9, 3.5e-9)
        assert read.phase_deg == pytest.approx(expected(centre), abs=0.02)
        assert read.duty_pct == pytest.approx(35.0, abs=0.1)


def test_later_carrier_is_larger_phase():
    early = phase.fundamental(*pulses(160e-12, 220e-12), 0.6, 2e-9, 4e-9)
    late = phase.fundamental(*pulses(160e-12 + 3.125e-12, 220e-12), 0.6, 2e-9, 4e-9)
    assert late.phase_deg - early.phase_deg == pytest.approx(LSB_DEG, abs=0.01)


def test_offset_leaves_the_fundamental():
    plain = phase.fundamental(*pulses(300e-12, 200e-12), 0.6, 2.3e-9, 3.5e-9)
    lifted = phase.fundamental(*pulses(300e-12, 200e-12, dc=0.05), 0.6, 2.3e-9, 3.5e-9)
    assert lifted.phase_deg == pytest.approx(plain.phase_deg, abs=0.01)
    assert lifted.rising_deg < plain.rising_deg
    assert lifted.duty_pct > plain.duty_pct


def test_last_whole_periods_are_read():
    # 1.3 ns holds three whole periods, the last ending at stop
    time, out = pulses(170e-12, 200e-12)
    out = np.where(time < 2.2e-9, 0.0, out)
    read = phase.fundamental(time, out, 0.6, 2.2e-9, 3.5e-9)
    assert read.periods == 3
    assert read.phase_deg == pytest.approx(expected(170e-12), abs=0.02)


def test_missing_pulse_fails():
    with pytest.raises(MeasurementError):
        phase.fundamental(*pulses(100e-12, 200e-12, missing=2.9e-9), 0.6, 2.3e-9, 3.5e-9)


def test_edge_carried_across_the_window_end_reads():
    # A carrier of 400.3 ps period whose rising edge lands 0.2 ps after the
    # window's end: the window's last 400 ps holds no rising edge, as in the
    # chain at ss_cold, yet every period of the carrier holds one.
    stop, slow = 3.5e-9, 400.3e-12
    time = np.arange(0.0, 4e-9, 0.5e-12)
    offset = (time - (stop + 0.2e-12) - slow / 4 + slow / 2) % slow - slow / 2
    out = 1.2 * np.clip((slow / 4 - np.abs(offset)) / 30e-12 + 0.5, 0, 1)
    read = phase.fundamental(time, out, 0.6, stop - 1.2e-9, stop)
    assert read.duty_pct == pytest.approx(50.0, abs=0.2)
    assert read.periods == 3


@pytest.mark.parametrize("missing", [2.35e-9, 3.45e-9])
def test_missing_first_or_last_pulse_fails(missing):
    with pytest.raises(MeasurementError):
        phase.fundamental(*pulses(missing, 200e-12, missing=missing), 0.6, 2.3e-9, 3.5e-9)


def test_extra_crossing_fails():
    time, out = pulses(100e-12, 200e-12)
    glitch = np.abs(time - 3.0e-9) < 10e-12
    out = np.where(glitch, 1.2 - out, out)
    with pytest.raises(MeasurementError):
        phase.fundamental(time, out, 0.6, 2.3e-9, 3.5e-9)


def test_window_outside_the_waveform_fails():
    time, out = pulses(100e-12, 200e-12, stop=3e-9)
    with pytest.raises(MeasurementError):
        phase.fundamental(time, out, 0.6, 2.3e-9, 3.5e-9)
    with pytest.raises(MeasurementError):
        phase.fundamental(time, out, 0.6, 2.3e-9, 2.6e-9)


# Wrap-around

def test_linear_chain_across_360_degrees_reads_no_error():
    codes = np.arange(128)
    for offset in (0.0, 90.0, 359.0):
        measured = (codes * LSB_DEG + offset) % 360.0
        assert phase.phase_error_lsb(measured, codes) == pytest.approx(0.0, abs=1e-9)


def test_wrong_direction_reads_large_error():
    codes = np.arange(32)
    measured = (-codes * LSB_DEG) % 360.0
    assert phase.phase_error_lsb(measured, codes) > 25


def test_phases_without_a_mean_fail():
    codes = np.arange(128)
    with pytest.raises(MeasurementError):
        phase.phase_error_lsb((-codes * LSB_DEG) % 360.0, codes)


def test_dnl_across_360_in_both_directions():
    codes = np.arange(120, 136)
    upward = (codes * LSB_DEG) % 360.0
    assert phase.dnl_lsb(upward) == pytest.approx(0.0, abs=1e-9)
    downward = upward[::-1]
    assert phase.dnl_lsb(downward) == pytest.approx(2.0, abs=1e-9)


def test_one_bad_step():
    measured = np.arange(33) * LSB_DEG
    measured[20:] += 0.5 * LSB_DEG
    assert phase.dnl_lsb(measured) == pytest.approx(0.5)
    assert phase.dnl_lsb(measured[::-1] * -1) == pytest.approx(0.5)


def test_error_about_the_mean():
    codes = np.arange(4)
    measured = codes * LSB_DEG + np.array([0.0, 0.0, 0.0, 4 * LSB_DEG]) + 200.0
    assert phase.phase_error_lsb(measured, codes) == pytest.approx(3.0, abs=0.01)


# Picking the worst

def test_worst_in_both_orders():
    assert phase.worst([0.2, -0.5]) == -0.5
    assert phase.worst([-0.5, 0.2]) == -0.5
    assert phase.worst([0.7, -0.5]) == 0.7
    assert phase.worst([-0.5, 0.7]) == 0.7


def test_phase_error_position_does_not_matter():
    codes = np.arange(8)
    first = codes * LSB_DEG
    first[0] += 2.0 * LSB_DEG
    last = codes * LSB_DEG
    last[-1] += 2.0 * LSB_DEG
    assert phase.phase_error_lsb(first, codes) == pytest.approx(phase.phase_error_lsb(last, codes))


# Settling

def test_settling_of_a_known_step():
    start = 1e-9
    rising = start + 0.3e-9 + np.arange(30) * PERIOD
    late = np.where(rising < 2.3e-9, 20e-12, 0.0)
    edges = {"rising": rising + late, "falling": rising + PERIOD / 2}
    # last late edge at 2.1 ns, the next edge (falling) at 2.3 ns
    assert phase.settle_time(edges, start, 3.125e-12) == pytest.approx(1.3e-9, abs=1e-15)


def test_settling_counts_falling_edges_too():
    start = 0.0
    rising = 0.1e-9 + np.arange(30) * PERIOD
    falling = rising + PERIOD / 2 + np.where(rising < 3e-9, 10e-12, 0.0)
    edges = {"rising": rising, "falling": falling}
    assert phase.settle_time(edges, start, 3.125e-12) == pytest.approx(3.3e-9, abs=1e-15)
    swapped = {"falling": rising, "rising": falling}
    assert phase.settle_time(swapped, start, 3.125e-12) == pytest.approx(3.3e-9, abs=1e-15)


def test_settled_from_the_first_edge():
    rising = 0.2e-9 + np.arange(20) * PERIOD
    assert phase.settle_time({"rising": rising}, 0.0, 1e-12) == pytest.approx(0.2e-9)


def test_unsettled_run_fails():
    rising = 0.2e-9 + np.arange(20) * PERIOD
    rising[-1] += 20e-12
    with pytest.raises(MeasurementError):
        phase.settle_time({"rising": rising}, 0.0, 3e-12)


# Missing or garbled input

def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        phase.read_wrdata(tmp_path / "none.txt", ["v(out)"])


def test_missing_column(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(out)\n0 0\n1e-12 1\n")
    with pytest.raises(MeasurementError):
        phase.read_wrdata(path, ["v(ip)"])


def test_garbled_line(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(out)\n0 0\n1e-12 x1\n")
    with pytest.raises(MeasurementError):
        phase.read_wrdata(path, ["v(out)"])


def test_repeated_breakpoint_is_kept_once(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(out)\n0 0\n1e-12 0.5\n1e-12 0.6\n2e-12 1.2\n")
    columns = phase.read_wrdata(path, ["v(out)"])
    assert columns["time"] == pytest.approx([0.0, 1e-12, 2e-12])
    assert columns["v(out)"] == pytest.approx([0.0, 0.6, 1.2])


def test_time_running_backwards_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(out)\n0 0\n2e-12 0.5\n1e-12 0.6\n")
    with pytest.raises(MeasurementError):
        phase.read_wrdata(path, ["v(out)"])


def test_good_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(out)\n 0.0 0.0\n 1e-12 1.2\n")
    columns = phase.read_wrdata(path, ["v(out)"])
    assert columns["v(out)"] == pytest.approx([0.0, 1.2])


def test_garbled_waveforms():
    with pytest.raises(MeasurementError):
        phase.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasurementError):
        phase.crossings([0, 1, 2], [0, np.nan, 0], 0.5)
    with pytest.raises(MeasurementError):
        phase.crossings([0, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasurementError):
        phase.deviations([1.0, np.nan], [0, 1])
    with pytest.raises(MeasurementError):
        phase.deviations([1.0], [0, 1])
    with pytest.raises(MeasurementError):
        phase.dnl_lsb([1.0])
    with pytest.raises(MeasurementError):
        phase.worst([])
