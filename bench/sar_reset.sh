#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/sar_reset}
rtl=("${@:-$root/rtl/trim_sar.sv}")
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "sar_reset: missing tool $tool" >&2; exit 1; }
done
mkdir -p "$work"

iverilog -g2012 -o "$work/sar_reset.vvp" "$root/bench/sar_reset.sv" "${rtl[@]}"

status=0
vvp -n "$work/sar_reset.vvp" > "$work/sar_reset.log" 2>&1 || status=$?
cat "$work/sar_reset.log"
if [ "$status" -ne 0 ]; then
    echo "sar_reset: the simulation failed (exit $status)" >&2
    exit 1
fi

# the figure must be printed exactly once
count=$(grep -c '^unknown_outputs = [0-9][0-9]*$' "$work/sar_reset.log" || true)
if [ "$count" -ne 1 ]; then
    echo "sar_reset: unknown_outputs printed $count times" >&2
    exit 1
fi
