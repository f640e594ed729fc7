# ---------------------------------------------------------------------------
# test_stimulus.py : committed stimulus files match their generator
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import gen_stimulus  # noqa: E402
import timing  # noqa: E402

import re  # noqa: E402


def test_generated_files_are_current(tmp_path):
    gen_stimulus.main(tmp_path)
    for made in sorted(tmp_path.iterdir()):
        committed = BENCHES / "stimulus" / made.name
        assert committed.read_text() == made.read_text(), f"{committed} is stale: run benches/gen_stimulus.py"


def test_chain_sequence():
    assert [timing.chain_code(slot) for slot in range(4)] == [0, 37, 74, 111]
    assert timing.chain_code(127) == 37 * 127 % 128
    assert sorted(timing.chain_code(slot) for slot in range(128)) == list(range(128))


def test_chain_code_expression_matches_for_the_lead_in():
    # the decks evaluate (37*(slot+128)) % 128, which must agree at slot -1
    assert (37 * (-1 + 128)) % 128 == timing.chain_code(-1)


def deck_stop(name):
    match = re.search(r"(?m)^\.tran\s+\S+\s+([\d.]+)n", (BENCHES / name).read_text())
    assert match, f"{name} has no .tran line"
    return float(match[1]) * 1e-9


def test_runs_end_just_after_their_last_edge():
    margin = 0.05e-9
    chain_end = timing.edge(timing.FIRST_SAMPLE + 1 + 32, timing.CHAIN_PERIOD)
    settling_end = timing.edge(timing.FIRST_SAMPLE + timing.SETTLING_HOLD * len(timing.SETTLING_CODES), timing.UPDATE_PERIOD)
    assert abs(deck_stop("chain.sp") - chain_end - margin) < 1e-15
    assert abs(deck_stop("settling.sp") - settling_end - margin) < 1e-15
    assert abs(deck_stop("power.sp") - timing.POWER_STOP) < 1e-15


def test_reset_edges_come_first():
    edges = [timing.edge(index, timing.CHAIN_PERIOD) for index in range(5)]
    assert edges[:3] == list(timing.QUICK_EDGES)
    assert abs(edges[4] - edges[3] - timing.CHAIN_PERIOD) < 1e-18


def test_held_runs_share_one_length():
    assert abs(deck_stop("dnl.sp") - timing.HELD_STOP) < 1e-15
