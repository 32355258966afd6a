#!/usr/bin/env bash
# =============================================================================
#  crossings.sh                  block benches at the crossing corners
# =============================================================================
set -uo pipefail
cd "$(dirname "$0")/.."

config=signoff/crossings/lucidread_crossings.toml
out=build/crossings
corners=ss_cold,ff_low_hot,ss_passive_bcs,ff_passive_wcs
benches="timing_core canary_column canary_write fsm_power"
# the margin benches run on fewer samples here; the corner is what is crossed
mismatch_benches="snm write_margin sense_offset"
samples=${CROSSING_SAMPLES:-20}
jobs=${CROSSING_JOBS:-4}

mkdir -p "$out"
status=0

for bench in $benches $mismatch_benches; do
    case " $mismatch_benches " in
        *" $bench "*) count=$samples ;;
        *) count=0 ;;
    esac
    signoff sim "$config" "$bench" --corner "$corners" --samples "$count" -j "$jobs" \
        --out "$out/$bench" > "$out/$bench.log" 2>&1 || status=1
    echo "=== $bench at $corners"
    grep -E "^(row |$bench )" "$out/$bench.log" || { echo "$bench printed no figure"; status=1; }
done

# the whole macro at the fast process and low supply, hot; the corner is
# already at 105 C, so the slow-hot rows' own temperature adds no second run
if [ "${CROSSING_MACRO:-1}" = 1 ]; then
    signoff sim "$config" macro --corner ff_low_hot --at temp=105 -j 1 \
        --out "$out/macro" > "$out/macro.log" 2>&1 || status=1
    echo "=== macro at ff_low_hot"
    grep -E "^(row |macro )" "$out/macro.log" || { echo "macro printed no figure"; status=1; }
fi

exit "$status"
