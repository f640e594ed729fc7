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


def held_deck(title, header, netlist, trim, saves, stop, runs):
    """A deck of held codes: the register's outputs are static sources, so
    each run restarts from an operating point that already holds its code."""
    return "\n".join([
        f"* {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f".param trim={trim} code=0",
        inlined(HERE / "ingrot_ip.inc"),
        inlined(HERE / "stimulus" / "code_table.inc"),
        ".param units={code_units(code)} sign_i_level={code_sign_i(code)} sign_q_level={code_sign_q(code)}",
        inlined(HERE / "stimulus" / "static_lines.inc"),
        inlined(HERE / "divider_state.inc"),
        "vvdd vdd 0 {vdd}",
        "vtrim0 trim0 0 {vdd*bit(trim,0)}",
        "vtrim1 trim1 0 {vdd*bit(trim,1)}",
        "vtrim2 trim2 0 {vdd*bit(trim,2)}",
        ".option method=trap reltol=1e-3",
        f".save {saves}",
        f".tran 2p {stop} 0 4p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *runs,
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
