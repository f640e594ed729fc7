# ---------------------------------------------------------------------------
# test_quadrature.py : tests of the quadrature measurement and trim choice
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import quadrature  # noqa: E402

PERIOD = quadrature.PERIOD
LAST = quadrature.STOP - PERIOD


def edges(skew_deg, start=2.85e-9):
    """Last rising edges of the runs of codes 0, 32, 64 and 96 for Q lagging I by 90 + skew degrees."""
    lag = (90.0 + skew_deg) / 360.0 * PERIOD
    quarter = PERIOD / 4
    # I, Q, -I, -Q: -I is half a period after I, -Q half a period after Q
    delays = [0.0, lag, 2 * quarter, 2 * quarter + lag]
    return [LAST + (start + delay - LAST) % PERIOD for delay in delays]


def test_ideal_steps_are_90_degrees():
    assert quadrature.boundary_steps(edges(0.0)) == pytest.approx([90.0] * 4, abs=1e-6)


def test_skew_alternates_and_has_the_right_sign():
    steps = quadrature.boundary_steps(edges(0.8))
    assert steps == pytest.approx([90.8, 89.2, 90.8, 89.2], abs=1e-6)
    assert quadrature.skew_deg(steps) == pytest.approx(0.8, abs=1e-6)
    assert quadrature.skew_deg(quadrature.boundary_steps(edges(-0.6))) == pytest.approx(-0.6, abs=1e-6)


def test_steps_across_a_period_boundary():
    late = [time + 390e-12 for time in edges(0.3)]
    assert quadrature.boundary_steps(late) == pytest.approx([90.3, 89.7, 90.3, 89.7], abs=1e-6)


def test_trim_choice_in_both_directions():
    # Q lagging too far needs less lag, a lower code; trim code t adds (t - 3.5) x 0.5 degree
    assert quadrature.choose_trim(0.8) == 2
    assert quadrature.choose_trim(-0.8) == 5
    assert quadrature.choose_trim(0.0) in (3, 4)
    assert quadrature.choose_trim(5.0) == 0
    assert quadrature.choose_trim(-5.0) == 7


def test_figures_from_a_log():
    lines = []
    for trim, skew in (("3", 0.55), ("4", 1.05), ("chosen", 0.05)):
        lines += [f"edge_{trim}_{index}            =  {time:.12e}" for index, time in enumerate(edges(skew))]
    lines.append("chosen_trim = 2.000000e+00")
    result = quadrature.figures("\n".join(lines))
    assert result["trim_code"] == 2
    assert result["untrimmed_skew_deg"] == pytest.approx(0.8, abs=1e-6)
    assert result["error_untrimmed_deg"] == pytest.approx(0.8, abs=1e-6)
    assert result["error_deg"] == pytest.approx(0.05, abs=1e-6)


def test_missing_or_disagreeing_values_fail():
    with pytest.raises(SystemExit):
        quadrature.figures("edge_3_0 = 1e-9\n")
    lines = [f"edge_{trim}_{index} = {time:.12e}" for trim in ("3", "4", "chosen") for index, time in enumerate(edges(0.8))]
    with pytest.raises(SystemExit):
        quadrature.figures("\n".join(lines + ["chosen_trim = 6"]))
    with pytest.raises(SystemExit):
        quadrature.figures("\n".join(lines[:-1] + ["edge_chosen_3 = garbled", "chosen_trim = 2"]))


def test_chosen_run_only_for_other_codes():
    assert quadrature.chosen_run("chosen_trim = 2.000000e+00\n")
    assert not quadrature.chosen_run("chosen_trim = 3.000000e+00\n")
    assert not quadrature.chosen_run("chosen_trim = 4\n")
    with pytest.raises(SystemExit):
        quadrature.chosen_run("no choice here\n")
    with pytest.raises(SystemExit):
        quadrature.chosen_run("chosen_trim = three\n")


def test_trim_choice_on_a_boundary_accepts_either_code():
    # 3.5 - 0.5006/0.5 + 0.5 = 2.9988: code 2 by the printed edges, 3 by the run's own
    assert quadrature.agrees(0.5006, 2)
    assert quadrature.agrees(0.5006, 3)
    assert not quadrature.agrees(0.5006, 4)


def test_trim_choice_away_from_a_boundary_must_match():
    assert quadrature.agrees(0.26, 3)
    assert not quadrature.agrees(0.26, 2)
    assert not quadrature.agrees(-0.26, 3)
