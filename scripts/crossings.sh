#!/usr/bin/env bash
# =============================================================================
#  crossings.sh                  block benches at the crossing corners
# =============================================================================
set -uo pipefail
cd "$(dirname "$0")/.."

config=signoff/crossings/lucidread_crossings.toml
out=build/crossings
corners=ss_cold,ff_low_hot,ss_passive_bcs,ff_passive_wcs
benches="timing_core canary_column snm write_margin canary_write sense_offset fsm_power"
# mismatch rows run on fewer samples here; the corner is what is crossed
samples=${CROSSING_SAMPLES:-20}
jobs=${CROSSING_JOBS:-4}

mkdir -p "$out"
status=0

for bench in $benches; do
    signoff sim "$config" "$bench" --corner "$corners" --samples "$samples" -j "$jobs" \
        --out "$out/$bench" > "$out/$bench.log" 2>&1 || status=1
    echo "=== $bench at $corners"
    grep -E "^(row |$bench )" "$out/$bench.log" || { echo "$bench printed no figure"; status=1; }
done

# the whole macro at the fast process and low supply, hot
if [ "${CROSSING_MACRO:-1}" = 1 ]; then
    signoff sim "$config" macro --corner ff_low_hot -j 1 --out "$out/macro" > "$out/macro.log" 2>&1 || status=1
    echo "=== macro at ff_low_hot"
    grep -E "^(row |macro )" "$out/macro.log" || { echo "macro printed no figure"; status=1; }
fi

exit "$status"
