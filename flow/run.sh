#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    stock OpenROAD flow of dll_ctrl, RTL to routed layout
# ----------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(realpath -m "${1:-$root/build/flow}")"
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"

# Each run starts from an empty folder, so no stage is taken from an older one
rm -rf "$work"
mkdir -p "$work"

# The flow runs from the work folder, so nothing it writes lands in $FLOW_HOME
cd "$work"
make -f "$FLOW_HOME/Makefile" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${FLOW_CORES:-2}" \
    finish > "$work/flow.log" 2>&1 || {
    echo "flow failed, see $work/flow.log" >&2
    tail -20 "$work/flow.log" >&2
    exit 1
}
