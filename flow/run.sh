#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    stock OpenROAD flow of strobe_ctrl, RTL to routed layout
# ----------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(realpath -m "${1:-$root/build/flow}")"
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"

# Each run starts from an empty folder, so no stage is taken from an older one
rm -rf "$work"
mkdir -p "$work"

# make and the flow's own scripts split a path at its spaces, and resolve
# links, so the flow runs on a copy of its sources in a scratch folder and
# its output then moves to the work folder
scratch="$(mktemp -d)"
trap 'rm -rf "$scratch"' EXIT
case "$scratch" in
    *[[:space:]]*) echo "the scratch folder $scratch holds a space" >&2; exit 1 ;;
esac
mkdir -p "$scratch/project" "$scratch/work"
cp -r "$root/flow" "$root/rtl" "$scratch/project/"

# The flow runs from its own folder, so nothing it writes lands in $FLOW_HOME
cd "$scratch/work"
status=0
make -f "$FLOW_HOME/Makefile" --no-print-directory \
    DESIGN_CONFIG="$scratch/project/flow/config.mk" \
    WORK_HOME="$scratch/work" \
    NUM_CORES="${FLOW_CORES:-2}" \
    finish > flow.log 2>&1 || status=$?
cd "$work"
mv "$scratch/work"/* "$work"/
if [ "$status" -ne 0 ]; then
    echo "flow failed, see $work/flow.log" >&2
    tail -20 "$work/flow.log" >&2
    exit 1
fi
