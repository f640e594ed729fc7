# ---------------------------------------------------------------------------
# test_block_checks.py : block-figure tables from known figures
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import block_checks  # noqa: E402

NAMES = ["sum_phase_deg", "law_deg", "sum_third_pct", "limiter_third_pct", "pair_a_ratio", "pair_b_ratio",
         "gate_swing_v", "rise_ps", "fall_ps"]


def law_run(count, phase, law):
    values = dict.fromkeys(NAMES, 1.0)
    values.update(sum_phase_deg=phase, law_deg=law)
    return f"tt_count{count}", values


def law_column(text):
    rows = [line for line in text.splitlines() if line.startswith("   * - ") and "Count" not in line]
    columns = text.split("   * - ")[2:]
    return [float(column.split("\n     - ")[1]) for column in columns], rows


def test_law_error_about_mean_in_lsb():
    # offsets of +10, +10 + 2.8125 and +10 - 2.8125 degrees: mean +10, errors 0, +1 and -1 LSB
    results = [law_run(0, 10.0, 0.0), law_run(16, 36.5625 + 2.8125, 26.5625), law_run(32, 45.0 + 10 - 2.8125, 45.0)]
    errors, _ = law_column(block_checks.law_tables("deck.sp", results))
    assert errors == pytest.approx([0.0, 1.0, -1.0], abs=1e-3)


def test_law_error_keeps_sign_in_both_orders():
    forward = [law_run(0, 0.0, 0.0), law_run(32, 45.0 + 5.625, 45.0)]
    backward = [law_run(0, 5.625, 0.0), law_run(32, 45.0, 45.0)]
    assert law_column(block_checks.law_tables("deck.sp", forward))[0] == pytest.approx([-1.0, 1.0], abs=1e-3)
    assert law_column(block_checks.law_tables("deck.sp", backward))[0] == pytest.approx([1.0, -1.0], abs=1e-3)


def test_missing_figure_fails():
    with pytest.raises(SystemExit):
        block_checks.figures("law_deg = 3.0\n", ["law_deg", "sum_phase_deg"])


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        block_checks.figures("law_deg = three\n", ["law_deg"])


def trim_text(errors, drop=None):
    lines = []
    for code, error in enumerate(errors):
        if code == drop:
            continue
        for run_code in (0, 32):
            lines.append(f"trim {code} code {run_code:2d} phase  225.716 deg duty  {47 + run_code / 32:4.1f} % "
                         f"rising edge  228.996 deg latch swing {0.3 + code / 100:.3f} V")
        lines.append(f"trim {code} boundary error {error:+.3f} deg (rising edges {error:+.3f} deg)")
    step = (errors[-1] - errors[0]) / 7
    lines += [f"step_deg = {step:.4f}", "step_min_deg = 0.4", "step_max_deg = 0.6",
              f"range_deg = {step * 3.5:.4f}", "untrimmed_deg = 0.01", "reversals = 0"]
    return "\n".join(lines) + "\n"


def test_trim_log_and_tables():
    errors = [-1.75 + 0.5 * code for code in range(8)]
    values = block_checks.trim_log(trim_text(errors), "log")
    assert values["errors"] == pytest.approx(errors)
    assert values["swing"][7] == pytest.approx(0.37)
    assert min(values["duty"]) == pytest.approx(47.0) and max(values["duty"]) == pytest.approx(48.0)
    text = block_checks.trim_tables({"tt": values})
    assert "+1.750" in text and "-1.750" in text and "+-1.75" in text and "0.500" in text


def test_trim_log_without_a_code_fails():
    errors = [-1.75 + 0.5 * code for code in range(8)]
    with pytest.raises(SystemExit):
        block_checks.trim_log(trim_text(errors, drop=5), "log")
    with pytest.raises(SystemExit):
        block_checks.trim_log(trim_text(errors).replace("step_deg = 0.5000\n", ""), "log")
