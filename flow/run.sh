#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"
cores="${FLOW_CORES:-2}"

: "${FLOW_HOME:?FLOW_HOME is not set}"
test -f "$FLOW_HOME/Makefile" || { echo "no Makefile under FLOW_HOME=$FLOW_HOME" >&2; exit 1; }

# an outer make's flags and variables must not reach the flow's own make
unset MAKEFLAGS MAKEOVERRIDES MFLAGS MAKELEVEL

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# The flow's lvs target fails as installed, so the run stops at finish.
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow failed, log in $work/flow.log" >&2
  exit 1
fi
