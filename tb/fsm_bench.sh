#!/usr/bin/env bash
# =============================================================================
#  fsm_bench.sh                  calibration checks on the timed model
# =============================================================================
set -euo pipefail
shopt -s nullglob
cd "$(dirname "$0")/.."

work="${SIGNOFF_DIR:-build/fsm_bench}"
mkdir -p "$work"

iverilog -g2012 -o "$work/fsm_bench.vvp" \
    tb/lr_cal_fsm_model_tb.sv model/lucidread_model.sv rtl/lr_cal_fsm.sv

# One run per parameter file
total=0
cases=0
for params in tests/cases/fsm_bench/*.txt; do
    name=$(basename "$params" .txt)
    log="$work/$name.log"
    if ! vvp -n "$work/fsm_bench.vvp" +params="$params" +case="$name" > "$log" 2>&1; then
        tail -n 5 "$log" >&2
        echo "fsm_bench: case $name stopped" >&2
        exit 1
    fi
    grep '^FAIL ' "$log" || true
    failed=$(sed -n 's/^RESULT [^:]*: [0-9][0-9]* checks, \([0-9][0-9]*\) failed$/\1/p' "$log")
    if [ -z "$failed" ]; then
        echo "fsm_bench: case $name printed no result" >&2
        exit 1
    fi
    total=$((total + failed))
    cases=$((cases + 1))
done

if [ "$cases" -eq 0 ]; then
    echo "fsm_bench: no parameter file in tests/cases/fsm_bench" >&2
    exit 1
fi
echo "failures = $total"
