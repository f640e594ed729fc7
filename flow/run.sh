#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh : stock OpenROAD flow of the ingrot logic
# ---------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${1:-$root/build/flow}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "FLOW_HOME does not hold ORFS" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "PDK_ROOT does not hold ihp-sg13g2" >&2; exit 1; }

# Fresh run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/home" "$work/tmp"
mkdir -p "$work/home/runtime" "$work/tmp"
chmod 700 "$work/home/runtime"

# KLayout, Qt, Yosys and the extractor write settings, history and scratch
# files into HOME, the runtime folder, TMPDIR and the current folder, so all
# of them point into the work folder.
cd "$work"
HOME="$work/home" XDG_RUNTIME_DIR="$work/home/runtime" TMPDIR="$work/tmp" \
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 finish
