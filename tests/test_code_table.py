# ---------------------------------------------------------------------------
# test_code_table.py : decoder table in the RTL, the benches and ngspice
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import timing  # noqa: E402


def rtl_table(folder):
    image = folder / "table.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tests/logic/table_tb.sv"),
                    str(ROOT / "rtl/ingrot_ctrl.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True, timeout=60)
    rows = [line.split() for line in done.stdout.splitlines() if line and line[0].isdigit()]
    assert len(rows) == 128, done.stdout
    return {int(row[0]): tuple(int(value) for value in row[1:]) for row in rows}


def spice_table(folder):
    """Units and signs of every code from the benches' ngspice functions."""
    lines = ["code table", f".include {ROOT / 'benches/stimulus/code_table.inc'}"]
    for code in range(128):
        lines += [f"vu{code} u{code} 0 {{code_units({code})}}",
                  f"vi{code} i{code} 0 {{code_sign_i({code})}}",
                  f"vq{code} q{code} 0 {{code_sign_q({code})}}"]
    lines += [".control", "op"]
    lines += [f"echo row {code} $&v(u{code}) $&v(i{code}) $&v(q{code})" for code in range(128)]
    lines += [".endc", ".end"]
    (folder / "table.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "table.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    rows = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("row ")]
    assert len(rows) == 128, done.stdout + done.stderr
    return {int(row[0]): tuple(round(float(value)) for value in row[1:]) for row in rows}


def test_rtl_matches_the_benches_table(tmp_path):
    table = rtl_table(tmp_path)
    for code in range(128):
        units, sign_i, sign_q, complement, thermometer = table[code]
        assert (units, sign_i, sign_q) == timing.code_lines(code), f"code {code}"
        assert complement == 1 and thermometer == 1, f"code {code}: therm_n or thermometer order"


def test_static_sources_follow_the_table(tmp_path):
    table = spice_table(tmp_path)
    for code in range(128):
        assert table[code] == timing.code_lines(code), f"code {code}"


def test_table_end_points_and_quadrants():
    assert timing.arctan_table()[0] == 0 and timing.arctan_table()[31] == 61
    assert timing.arctan_table()[16] == 32
    assert timing.code_lines(0) == (0, 0, 0)
    assert timing.code_lines(31) == (61, 0, 0)
    assert timing.code_lines(32) == (64, 1, 0)
    assert timing.code_lines(33) == (61, 1, 0)
    assert timing.code_lines(64) == (0, 1, 1)
    assert timing.code_lines(96) == (64, 0, 1)
    assert timing.code_lines(127) == (3, 0, 1)
