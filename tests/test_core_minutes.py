# ---------------------------------------------------------------------------
# test_core_minutes.py : core-minutes from run folders with known times
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path


SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "core_minutes.py"


def touch(path, seconds):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("")
    os.utime(path, (seconds, seconds))


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def test_deck_and_command_runs(tmp_path):
    # a deck of 10 minutes and one of 4, then a command with two decks side by side
    touch(tmp_path / "spec/chain/tt_segment_0/run.sp", 1000)
    touch(tmp_path / "spec/chain/tt_segment_0/post.log", 1600)
    touch(tmp_path / "spec/chain/tt_segment_1/run.sp", 1000)
    touch(tmp_path / "spec/chain/tt_segment_1/post.log", 1240)
    touch(tmp_path / "spec/dnl/tt/command.log.cmd", 2000)
    touch(tmp_path / "spec/dnl/tt/dnl_0_10.sp", 2010)
    touch(tmp_path / "spec/dnl/tt/dnl_0_10.log", 2310)
    touch(tmp_path / "spec/dnl/tt/dnl_11_21.sp", 2010)
    touch(tmp_path / "spec/dnl/tt/dnl_11_21.log", 2190)
    touch(tmp_path / "spec/dnl/tt/command.log", 2320)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    rows = {line.split()[0]: line.split()[1:] for line in done.stdout.splitlines()[1:]}
    assert rows["spec/chain"] == ["2", "14.0", "10.0"]
    assert rows["spec/dnl"] == ["1", "8.0", "5.3"]
    assert rows["total"] == ["3", "22.0"]


def test_command_without_deck_counts_its_wall_time(tmp_path):
    # an Icarus bench of 30 s and a flow of 90 s, each on one core
    touch(tmp_path / "spec/logic/tt/command.log.cmd", 100)
    touch(tmp_path / "spec/logic/tt/ctrl_tb.log", 120)
    touch(tmp_path / "spec/logic/tt/command.log", 130)
    touch(tmp_path / "spec/flow/tt/command.log.cmd", 200)
    touch(tmp_path / "spec/flow/tt/command.log", 290)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    rows = {line.split()[0]: line.split()[1:] for line in done.stdout.splitlines()[1:]}
    assert rows["spec/logic"] == ["1", "0.5", "0.5"]
    assert rows["spec/flow"] == ["1", "1.5", "1.5"]


def test_command_without_its_log_fails(tmp_path):
    touch(tmp_path / "spec/flow/tt/command.log.cmd", 200)
    assert run(tmp_path).returncode != 0


def test_command_deck_without_log_fails(tmp_path):
    touch(tmp_path / "spec/dnl/tt/command.log.cmd", 2000)
    touch(tmp_path / "spec/dnl/tt/dnl_0_10.sp", 2010)
    touch(tmp_path / "spec/dnl/tt/command.log", 2320)
    assert run(tmp_path).returncode != 0


def test_empty_folder_fails(tmp_path):
    assert run(tmp_path).returncode != 0
