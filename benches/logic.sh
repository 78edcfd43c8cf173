#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

iverilog -g2012 -o "$work/bench.vvp" rtl/hawcol_ctrl.sv tests/logic/hawcol_ctrl_tb.sv
iverilog -g2012 -o "$work/reset.vvp" rtl/hawcol_ctrl.sv tests/logic/hawcol_ctrl_reset_tb.sv
vvp -n "$work/bench.vvp" > "$work/bench.log"
vvp -n "$work/reset.vvp" > "$work/reset.log"

# a count must appear exactly once, as a whole number
count() {
    local found
    found=$(grep -E "^$1 = [0-9]+$" "$2" | awk '{print $3}')
    [ "$(printf '%s\n' "$found" | grep -c .)" -eq 1 ] || { echo "no $1 in $2" >&2; exit 1; }
    echo "$found"
}

bench_failures=$(count failures "$work/bench.log")
reset_failures=$(count failures "$work/reset.log")
failures=$((bench_failures + reset_failures))
unknown=$(count unknown_outputs "$work/reset.log")
wakeups=$(count wakeups "$work/bench.log")
cycles=$(count cycles "$work/reset.log")
[ "$wakeups" -gt 0 ] && [ "$cycles" -gt 0 ] || { echo "a bench checked nothing" >&2; exit 1; }

grep '^FAIL' "$work/bench.log" "$work/reset.log" | head -20 >&2 || true
echo "checked $wakeups wake-ups and $cycles cycles after reset"
echo "failures in the wake-up bench $bench_failures, in the reset bench $reset_failures"
echo "failures = $failures"
echo "unknown_outputs = $unknown"
