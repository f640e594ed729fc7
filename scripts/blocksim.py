#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# blocksim.py : run a block testbench at one corner
# ---------------------------------------------------------------------------
"""Run a plain ngspice block testbench at one corner of the specification.

The deck holds no models, temperature or supply value. This script puts the
kit's corner sections, .temp and .param vdd in front of it, runs ngspice in a
folder of its own under build/blocks and prints the log.
"""

import argparse
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ingrot.limits.toml"

# Block-bench corners beyond the locked ones
EXTRA_CORNERS = {
    "ff_cold_rhigh": {"process": "ff", "vdd": 1.32, "temp": -40, "res": "wcs", "cap": "bcs", "hbt": "bcs"},
    # Crossed corners, run outside CI by scripts/crossed.py
    "ss_cold_1v32":  {"process": "ss", "vdd": 1.32, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "ff_hot_1v08":   {"process": "ff", "vdd": 1.08, "temp": 85,  "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "ss_cold_bcs":   {"process": "ss", "vdd": 1.08, "temp": -40, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "ss_hot_bcs":    {"process": "ss", "vdd": 1.08, "temp": 85,  "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "ff_cold_wcs":   {"process": "ff", "vdd": 1.32, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
}


def corners():
    table = {}
    for corner in tomllib.loads(LIMITS.read_text())["corner"]:
        table[corner["name"]] = corner
    table.update(EXTRA_CORNERS)
    return table


def header(name, mismatch=False):
    corner = corners()[name]
    folder = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if mismatch else ""
    process = corner.get("process", "tt")
    sections = [
        ("cornerMOSlv.lib", f"mos_{process}{end}"),
        ("cornerMOShv.lib", f"mos_{process}{end}"),
        ("cornerRES.lib", f"res_{corner.get('res', 'typ')}{end}"),
        ("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}{end}"),
        ("cornerHBT.lib", f"hbt_{corner.get('hbt', 'typ')}{end}"),
        ("cornerDIO.lib", f"dio_{process if process in ('ss', 'ff') else 'tt'}"),
    ]
    lines = [f".lib {folder / file} {section}" for file, section in sections]
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(kit.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


SCHEMATIC_CORE = "$ROOT/build/xschem/ingrot_interp.sub"
EXTRACTED_CORE = "$ROOT/build/extracted/ingrot_interp_reduced.spice"


def run(deck, corner, params=(), tag="", seed=None, extracted=False):
    deck = pathlib.Path(deck).resolve()
    folder = ROOT / "build" / "blocks" / f"{deck.stem}-{corner}{tag}"
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    text = deck.read_text()
    if extracted:
        if SCHEMATIC_CORE not in text:
            raise SystemExit(f"blocksim: {deck.name} does not include {SCHEMATIC_CORE}")
        text = text.replace(SCHEMATIC_CORE, EXTRACTED_CORE)
    body = text.replace("$ROOT", str(ROOT)).split("\n", 1)
    text = [f"* {deck.name} at {corner}", header(corner, seed is not None)]
    if seed is not None:
        text.append(f".option seed={seed}")
    text.append(body[1] if len(body) > 1 else "")
    text += [f".param {param}" for param in params]
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    return done.returncode, log, folder


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(corners()))
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, after the deck's own")
    parser.add_argument("--tag", default="", help="suffix of the run folder")
    parser.add_argument("--seed", type=int, help="mismatch sample with this seed")
    parser.add_argument("--extracted", action="store_true", help="the drawn core's reduced extraction in place of its schematic")
    args = parser.parse_args()
    code, log, folder = run(args.deck, args.corner, args.param, args.tag, args.seed, args.extracted)
    sys.stdout.write(log)
    sys.exit(code)


if __name__ == "__main__":
    main()
