#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
design="${1:?give the design, vinca_testseq or vinca_dwa}"
work="${2:-${SIGNOFF_DIR:?give a work folder or set SIGNOFF_DIR}}"
[[ -f "$root/flow/$design.mk" ]] || { echo "no flow configuration flow/$design.mk" >&2; exit 1; }
mkdir -p "$work"
work="$(cd "$work" && pwd)"
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
export PDK_ROOT

# Two threads at most, as the machine is shared with simulations.
orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/$design.mk" VINCA_ROOT="$root"
      WORK_HOME="$work" NUM_CORES=2)

# STOCK FLOW
"${orfs[@]}" >"$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; exit 1; }

# TIMING
# The timing report ends on a line of its own, so that a script stopped part way is caught by the reader.
rm -f "$work/timing.txt" "$work/checks.rpt"
TIMING_REPORT="$work/timing.txt" CHECKS_REPORT="$work/checks.rpt" "${orfs[@]}" run RUN_SCRIPT="$root/flow/sta.tcl" \
    >"$work/sta.log" 2>&1 || { tail -n 40 "$work/sta.log"; exit 1; }

cd "$root"
python3 -m measure.flow "$work" --design "$design"
