# ---------------------------------------------------------------------------
# test_logic_bench.py : Icarus bench and reset test of the logic
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

RTL = ROOT / "rtl" / "ingrot_ctrl.sv"
VECTORS = 128 + logic.RANDOM_CODES
CTRL_CHECKS = VECTORS * 2 * 130
RESET_CHECKS = (logic.RESET_EDGES * 5 + 8) * 130


def mutant(folder, old, new):
    """A copy of the RTL with one line changed."""
    text = RTL.read_text()
    assert text.count(old) == 1, old
    copy = folder / "ingrot_ctrl.sv"
    copy.write_text(text.replace(old, new))
    return copy


def ctrl_line(vectors=VECTORS, checks=CTRL_CHECKS, mismatches=0):
    return f"ctrl_tb vectors {vectors} checks {checks} mismatches {mismatches}\n"


def reset_line(edges=logic.RESET_EDGES, resets=4, checks=RESET_CHECKS, unknown=0, mismatches=0):
    return (f"reset_tb edges {edges} resets {resets} checks {checks} "
            f"unknown_outputs {unknown} mismatches {mismatches}\n")


# ---------------------------------------------------------------------------
# Whole bench
# ---------------------------------------------------------------------------

def test_rtl_passes(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/logic.py")], cwd=ROOT, capture_output=True,
                          text=True, timeout=300, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "mismatches = 0" in lines and "unknown_outputs = 0" in lines
    assert (tmp_path / "logic_vectors.hex").exists()


def test_table_entry_off_by_one_mismatches(tmp_path):
    copy = mutant(tmp_path, "5'd7:  arctan_units = 7'd17;", "5'd7:  arctan_units = 7'd18;")
    result = logic.run(copy, tmp_path / "run")
    assert result["ctrl_mismatches"] >= 1
    assert result["unknown_outputs"] == 0


def test_unreset_output_is_unknown(tmp_path):
    copy = mutant(tmp_path, "            sign_q <= 1'b0;\n", "")
    result = logic.run(copy, tmp_path / "run")
    assert result["unknown_outputs"] >= 1
    assert result["ctrl_mismatches"] == 0


def test_release_one_edge_early_mismatches(tmp_path):
    copy = mutant(tmp_path, "reset_sync <= {reset_sync[0], 1'b1};", "reset_sync <= 2'b11;")
    result = logic.run(copy, tmp_path / "run")
    assert result["reset_mismatches"] >= 1
    assert result["ctrl_mismatches"] == 0


def test_rtl_that_does_not_compile_fails(tmp_path):
    copy = mutant(tmp_path, "endmodule", "")
    with pytest.raises(logic.BenchError, match="iverilog"):
        logic.run(copy, tmp_path / "run")
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path / "run")}
    done = subprocess.run([sys.executable, str(ROOT / "benches/logic.py"), "--rtl", str(copy)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300, env=environment)
    assert done.returncode != 0
    assert "mismatches =" not in done.stdout


def test_missing_run_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(ROOT / "benches/logic.py")], cwd=ROOT, capture_output=True,
                          text=True, timeout=60, env=environment)
    assert done.returncode != 0


# ---------------------------------------------------------------------------
# Vectors and result lines
# ---------------------------------------------------------------------------

def test_vectors_follow_the_table(tmp_path):
    path = tmp_path / "vectors.hex"
    logic.write_vectors(path, [0, 37, 127])
    assert path.read_text().splitlines()[1:] == ["000000", "253310", "7f0301"]
    sequence = logic.codes()
    assert sequence[:128] == list(range(128)) and len(sequence) == VECTORS
    assert sequence == logic.codes()


def test_result_lines_are_read():
    assert logic.ctrl_result("noise\n" + ctrl_line(mismatches=3), VECTORS) == 3
    assert logic.reset_result(reset_line(unknown=2, mismatches=5), logic.RESET_EDGES) == (2, 5)


@pytest.mark.parametrize("text", ["", "ctrl_tb vectors 4224 checks x mismatches 0\n",
                                  ctrl_line().replace("mismatches", "mismatch"),
                                  ctrl_line() + ctrl_line(), ctrl_line().replace(" 0\n", " -1\n")])
def test_missing_or_garbled_ctrl_output_fails(text):
    with pytest.raises(logic.BenchError):
        logic.ctrl_result(text, VECTORS)


def test_too_few_ctrl_checks_fail():
    with pytest.raises(logic.BenchError, match="line checks"):
        logic.ctrl_result(ctrl_line(checks=CTRL_CHECKS - 130), VECTORS)
    with pytest.raises(logic.BenchError, match="line checks"):
        logic.ctrl_result(ctrl_line(vectors=128, checks=0), VECTORS)


@pytest.mark.parametrize("text", ["", reset_line().replace("unknown_outputs", "unknown"),
                                  reset_line().split(" mismatches")[0] + "\n", reset_line() + reset_line()])
def test_missing_or_garbled_reset_output_fails(text):
    with pytest.raises(logic.BenchError):
        logic.reset_result(text, logic.RESET_EDGES)


def test_short_reset_test_fails():
    with pytest.raises(logic.BenchError):
        logic.reset_result(reset_line(resets=3), logic.RESET_EDGES)
    with pytest.raises(logic.BenchError):
        logic.reset_result(reset_line(edges=200, checks=(200 * 5 + 8) * 130), logic.RESET_EDGES)
    with pytest.raises(logic.BenchError):
        logic.reset_result(reset_line(checks=RESET_CHECKS - 1), logic.RESET_EDGES)
