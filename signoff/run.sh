#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    every sign-off configuration, cores split between them
# ----------------------------------------------------------------------------
# signoff takes its cores from the affinity. On six cores or more the strobe
# DLL runs on all but two, and the drawn fine line and the lanes run one
# after the other on those two, whose benches fit there within the DLL's
# run. On fewer cores the three go one after the other on every core.
set -uo pipefail
cd "$(dirname "$0")/.."

SIGNOFF=${SIGNOFF:-signoff}
FLAGS=${SIGNOFF_FLAGS:-}
DRAWN=signoff/fine_line.toml
CONFIG=signoff/strobe_dll.toml
LANES=signoff/strobe_lanes.toml
SIDE_LOG=build/signoff_side.log

# Each run prints its wall and CPU seconds, as doc/run_time.py reads them
timed() {
    local TIMEFORMAT="signoff $1: %R s wall, %U s user, %S s sys"
    shift
    time "$@"
}

read -r -a cores < <(python3 -c 'import os; print(" ".join(map(str, sorted(os.sched_getaffinity(0)))))')
mkdir -p build

# ------------------------------------------------------------ one by one ----

one_by_one() {
    timed "$DRAWN" "$SIGNOFF" run $FLAGS "$DRAWN"; local drawn=$?
    echo
    timed "$CONFIG" "$SIGNOFF" run $FLAGS "$CONFIG"; local main=$?
    echo
    timed "$LANES" "$SIGNOFF" run $FLAGS "$LANES"; local lanes=$?
    [ $drawn -eq 0 ] && [ $main -eq 0 ] && [ $lanes -eq 0 ]
}

# ---------------------------------------------------------------- split ----

split() {
    local count=${#cores[@]}
    local main_cores side_cores side main side_status
    main_cores=$(IFS=,; echo "${cores[*]:0:count-2}")
    side_cores=$(IFS=,; echo "${cores[*]:count-2}")
    echo "strobe_dll on cores $main_cores; fine_line, then strobe_lanes, on cores $side_cores"

    (
        timed "$DRAWN" taskset -c "$side_cores" "$SIGNOFF" run $FLAGS "$DRAWN"; drawn=$?
        echo
        timed "$LANES" taskset -c "$side_cores" "$SIGNOFF" run $FLAGS "$LANES"; lanes=$?
        [ $drawn -eq 0 ] && [ $lanes -eq 0 ]
    ) > "$SIDE_LOG" 2>&1 &
    side=$!

    # In a subshell, so that its timing line counts none of the side runs,
    # which this shell reaps when they end
    (timed "$CONFIG" taskset -c "$main_cores" "$SIGNOFF" run $FLAGS "$CONFIG"); main=$?
    wait $side; side_status=$?

    echo
    echo "== fine_line and strobe_lanes, run beside strobe_dll ($SIDE_LOG)"
    cat "$SIDE_LOG"
    [ $main -eq 0 ] && [ $side_status -eq 0 ]
}

TIMEFORMAT="signoff runs: %R s wall, %U s user, %S s sys"
if [ ${#cores[@]} -ge 6 ]; then
    time split
else
    time one_by_one
fi
