#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/sar_flow}
: "${FLOW_HOME:?FLOW_HOME is not set}"
for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || { echo "sar_flow: missing tool $tool" >&2; exit 1; }
done
mkdir -p "$work"
work=$(cd "$work" && pwd)

# a make that calls this script must not pass its own variables to the flow
unset MAKEFLAGS MFLAGS MAKELEVEL

flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 OR_SEED=7)
results=$work/results/ihp-sg13g2/trim_sar/base
logs=$work/logs/ihp-sg13g2/trim_sar/base

# stock flow from a clean start
rm -rf "$work/results" "$work/logs" "$work/objects" "$work/reports"
if ! "${flow[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "sar_flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# one corner loaded at a time
reports=()
for corner in slow fast; do
    key=${corner^^}_LIB_FILES
    liberty=$("${flow[@]}" --no-print-directory print-"$key" | sed -n "s/^$key: *//p")
    [ -n "$liberty" ] || { echo "sar_flow: no $key from the flow" >&2; exit 1; }
    if ! SAR_CORNER=$corner SAR_LIBERTY=$liberty SAR_ODB=$results/6_final.odb SAR_SPEF=$results/6_final.spef \
        SAR_SDC=$root/flow/trim_sar.sdc SAR_REPORT=$work/timing_$corner.txt \
        openroad -no_init -exit -threads 2 "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1; then
        tail -n 30 "$work/timing_$corner.log" >&2
        echo "sar_flow: timing at the $corner corner failed, see $work/timing_$corner.log" >&2
        exit 1
    fi
    reports+=("$work/timing_$corner.txt")
done

python3 "$root/tools/flow_figures.py" --route "$logs/5_2_route.json" --corners slow,fast "${reports[@]}"
