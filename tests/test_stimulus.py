# ---------------------------------------------------------------------------
# test_stimulus.py : committed stimulus files match their generator
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import gen_stimulus  # noqa: E402
import timing  # noqa: E402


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
