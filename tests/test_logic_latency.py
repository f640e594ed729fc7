# ---------------------------------------------------------------------------
# test_logic_latency.py : retiming register latency in Icarus
# ---------------------------------------------------------------------------

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_code_appears_one_edge_after_sampling(tmp_path):
    image = tmp_path / "latency.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tests/logic/latency_tb.sv"),
                    str(ROOT / "rtl/ingrot_ctrl.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True, timeout=60)
    lines = done.stdout.split("\n")
    assert "PASS" in lines, done.stdout
