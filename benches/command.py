# ---------------------------------------------------------------------------
# command.py : decks and ngspice runs of the command benches
# ---------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
FAILED = re.compile(r"(?m)^(Error|ERROR|.*simulation\(s\) aborted|.*Timestep too small|.*can not be reused)")


def inlined(path):
    """A project include with its own includes and $ROOT written out."""
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).split("\n"):
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if match:
            lines.append(inlined((path.parent / match[1]).resolve()))
        else:
            lines.append(line)
    return "\n".join(lines)


def corner_files(name):
    """The corner's header and the cells, as signoff hands them to a command bench."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit(f"{name}: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and the cells")
    return header, netlist


def corner(name):
    """Run folder, supply, header and cells of a command bench's run."""
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        raise SystemExit(f"{name}: SIGNOFF_VDD is not set")
    return Path(os.environ.get("SIGNOFF_DIR", ".")), float(vdd), *corner_files(name)


def run(folder, deck_name, text, name):
    """One ngspice process on one deck; its log is kept beside the deck."""
    (folder / deck_name).write_text(text)
    log = folder / Path(deck_name).with_suffix(".log").name
    done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or FAILED.search(done.stdout + done.stderr):
        raise SystemExit(f"{name}: ngspice failed on {deck_name}, see {log}")
    return done.stdout
