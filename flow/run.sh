#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
config=$root/flow/config.mk
# Yosys's abc hangs where TMPDIR is long.
export TMPDIR=/tmp

for tool in make yosys openroad python3; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -f "$flow_home/Makefile" ] || { echo "no OpenROAD flow in $flow_home" >&2; exit 1; }

orfs() {
    make -C "$work" -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$config" WORK_HOME="$work" "$@"
}

setting() {
    orfs -s "print-$1" | sed -n "s/^$1: *//p"
}

# FLOW
# Every run starts from an empty folder, because the flow's make does not see a changed
# configuration.
rm -rf "$work"
mkdir -p "$work"
TIMEFORMAT="flow: %0R s wall, %0U s user and %0S s system CPU"
if ! time orfs finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow failed, see $work/flow.log" >&2
    exit 1
fi

# CHECKS ON THE FINAL DATABASE
export FLOW_RESULTS=$work/results/ihp-sg13g2/seq/base
export FLOW_SDC=$root/flow/seq.sdc
export FLOW_DRC_REPORT=$work/final_drc.rpt
openroad -no_init -no_splash -exit -threads 2 "$root/flow/checks.tcl" > "$work/checks.log" 2>&1 \
    || { echo "checks failed, see $work/checks.log" >&2; exit 1; }

# One corner at a time, so that no clock latency mixes the two.
logs=()
corners=$(setting CORNERS)
[ -n "$corners" ] || { echo "the flow has no CORNERS" >&2; exit 1; }
for corner in $corners; do
    liberty=$(setting "${corner^^}_LIB_FILES")
    [ -n "$liberty" ] || { echo "no Liberty for corner $corner" >&2; exit 1; }
    FLOW_LIBERTY=$liberty openroad -no_init -no_splash -exit -threads 2 "$root/flow/timing.tcl" \
        > "$work/timing_$corner.log" 2>&1 \
        || { echo "timing of corner $corner failed, see $work/timing_$corner.log" >&2; exit 1; }
    logs+=("$corner=$work/timing_$corner.log")
done

python3 "$root/scripts/flow_figures.py" --drc "$FLOW_DRC_REPORT" --checks "$work/checks.log" "${logs[@]}"
