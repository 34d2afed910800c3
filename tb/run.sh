#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/logic
model=${CHANNEL_MODEL:-$root/model/channel_model.sv}

mkdir -p "$work"
if [ ! -f "$model" ]; then
    echo "no channel model at $model" >&2
    exit 1
fi

# PARAMETERS
# The model's parameters at tt, from make logic-params.
cp "$root/model/params_logic.svh" "$work/params.svh"

# The bench comes first so that its timescale also covers the RTL, which has none.
status=0
for bench in hit_logic_tb hit_logic_reset_tb; do
    iverilog -g2012 -Wall -Wno-timescale -I "$work" -o "$work/$bench.vvp" \
        "$root/tb/$bench.sv" "$model" "$root/rtl/hit_logic.sv"
    vvp -n "$work/$bench.vvp" > "$work/$bench.log" || status=1
    grep -E "^FAIL" "$work/$bench.log" >&2 || true
done

# FIGURES
failures=$(sed -n 's/^failures = \([0-9]\+\)$/\1/p' "$work/hit_logic_tb.log")
unknown=$(sed -n 's/^unknown_outputs = \([0-9]\+\)$/\1/p' "$work/hit_logic_reset_tb.log")
if [ -z "$failures" ] || [ -z "$unknown" ] || [ "$status" -ne 0 ]; then
    echo "a bench did not finish, see $work" >&2
    exit 1
fi
echo "failures = $failures"
echo "unknown_outputs = $unknown"
