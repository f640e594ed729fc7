#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# core_minutes.py : core-minutes of every bench of a signoff run
# ---------------------------------------------------------------------------
"""Reads the run folders that signoff left under a build folder and prints,
for each bench, the number of runs, their core-minutes and the longest run's
wall time. A deck run is one ngspice process, from its deck to its last
file. A command run is timed by each deck that the command wrote, from the
deck to its log, and its wall time is that of the whole command. A command
that writes no ngspice deck (the logic bench in Icarus, the logic's flow on
one core) counts its wall time as one core."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def deck_run(folder):
    start = (folder / "run.sp").stat().st_mtime
    stop = max(path.stat().st_mtime for path in folder.iterdir())
    return stop - start, stop - start


def command_run(folder):
    start = (folder / "command.log.cmd").stat().st_mtime
    stop = (folder / "command.log").stat().st_mtime
    core = 0.0
    decks = [deck for deck in folder.glob("*.sp") if deck.name not in ("cells.spice", "header.spice")]
    if not decks:
        return stop - start, stop - start
    for deck in decks:
        log = deck.with_suffix(".log")
        if not log.exists():
            raise SystemExit(f"core_minutes: {deck} has no log")
        core += log.stat().st_mtime - deck.stat().st_mtime
    return core, stop - start


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", help="signoff's folder of one configuration, such as build/signoff/ingrot")
    args = parser.parse_args()
    totals = defaultdict(lambda: [0, 0.0, 0.0])
    for marker in sorted(Path(args.build).rglob("*")):
        if marker.name == "run.sp":
            core, wall = deck_run(marker.parent)
        elif marker.name == "command.log.cmd":
            core, wall = command_run(marker.parent)
        else:
            continue
        relative = marker.parent.relative_to(args.build).parts
        bench = "/".join(relative[:-1])
        entry = totals[bench]
        entry[0] += 1
        entry[1] += core / 60
        entry[2] = max(entry[2], wall / 60)
    if not totals:
        sys.exit(f"core_minutes: no run folder under {args.build}")
    print(f"{'bench':40s} {'runs':>5s} {'core-min':>9s} {'longest min':>12s}")
    for bench, (runs, core, longest) in sorted(totals.items()):
        print(f"{bench:40s} {runs:5d} {core:9.1f} {longest:12.1f}")
    print(f"{'total':40s} {sum(v[0] for v in totals.values()):5d} {sum(v[1] for v in totals.values()):9.1f}")


if __name__ == "__main__":
    main()
