# ---------------------------------------------------------------------------
# test_divider_state.py : the divider state check, on waveforms and transistors
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import phase  # noqa: E402
import post  # noqa: E402
from phase import MeasurementError  # noqa: E402


def divider(stop=2e-9, flip_at=None, first=+1):
    """Q of an ideal divider: qp - qn is first x (-1)^k at the k-th clock rising crossing."""
    time = np.arange(0.0, stop, 1e-12)
    half = np.floor((time + 100e-12) / 200e-12)
    level = first * np.where(half % 2 == 1, 0.2, -0.2)
    if flip_at is not None:
        level = np.where(time > flip_at, -level, level)
    return {"time": time, post.Q_P: 1.0 + level / 2, post.Q_N: 1.0 - level / 2}


def test_held_state_passes():
    assert post.divider_state(divider()) == 9


def test_flipped_state_fails_at_the_first_edge():
    with pytest.raises(MeasurementError, match="first clock edge"):
        post.divider_state(divider(first=-1))


def test_slip_later_in_the_run_fails():
    with pytest.raises(MeasurementError, match="slip"):
        post.divider_state(divider(flip_at=1.05e-9))


def test_dead_divider_fails_even_when_its_sign_alternates():
    wave = divider()
    middle = (wave[post.Q_P] + wave[post.Q_N]) / 2
    wave[post.Q_P] = middle + (wave[post.Q_P] - middle) * 0.05
    wave[post.Q_N] = middle + (wave[post.Q_N] - middle) * 0.05
    with pytest.raises(MeasurementError, match="holds only"):
        post.divider_state(wave)


def test_too_short_a_run_fails():
    with pytest.raises(MeasurementError):
        post.divider_state(divider(stop=0.3e-9))


def simulate(deck_text, folder):
    deck = folder / "div2_state.sp"
    deck.write_text(deck_text)
    done = subprocess.run([sys.executable, str(ROOT / "scripts/blocksim.py"), str(deck), "--corner", "tt"],
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:]
    run = ROOT / "build" / "blocks" / "div2_state-tt"
    wave = phase.read_wrdata(run / "state.txt", ["v(qp)", "v(qn)"])
    return {"time": wave["time"], post.Q_P: wave["v(qp)"], post.Q_N: wave["v(qn)"]}


def test_transistor_divider_state(tmp_path):
    text = (ROOT / "benches/blocks/div2_state.sp").read_text()
    post.divider_state(simulate(text, tmp_path))

    # deliberate test bug: the .ic below puts the divider in the other state
    held = ".ic v(ip)={vdd} v(in)={vdd-0.3} v(qp)={vdd-0.3} v(qn)={vdd}"
    flipped = ".ic v(ip)={vdd-0.3} v(in)={vdd} v(qp)={vdd} v(qn)={vdd-0.3}"
    assert held in text
    with pytest.raises(MeasurementError, match="first clock edge"):
        post.divider_state(simulate(text.replace(held, flipped), tmp_path))
