#!/usr/bin/env bash
# =============================================================================
#  fsm_flow.sh                   calibration FSM through the stock flow
# =============================================================================
set -euo pipefail

root=$(pwd)
design="$root/flow/lr_cal_fsm"
if [ ! -f "$design/config.mk" ] || [ ! -f rtl/lr_cal_fsm.sv ]; then
    echo "fsm_flow: run from the project root" >&2
    exit 1
fi

export PDK=ihp-sg13g2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export NUM_CORES=${NUM_CORES:-2}

# Yosys abc hangs in a long temporary path.
export TMPDIR=/tmp

work="$root/build/flow/lr_cal_fsm"
rm -rf "$work"
mkdir -p "$work"
log="$work/flow.log"

fail() {
    echo "fsm_flow: $*" >&2
    exit 1
}

openroad_step() {
    local script=$1 out=$2
    if ! openroad -no_init -no_splash -exit -threads "$NUM_CORES" "$script" > "$out" 2>&1; then
        tail -n 20 "$out" >&2
        fail "$(basename "$script") stopped, see $out"
    fi
}

# Flow
start=$(date +%s)
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$design/config.mk" \
        FLOW_HOME="$FLOW_HOME" \
        WORK_HOME="$work" \
        NUM_CORES="$NUM_CORES" \
        finish) > "$log" 2>&1; then
    tail -n 40 "$log" >&2
    fail "the flow stopped, see $log"
fi
echo "flow took $(( $(date +%s) - start )) s" >&2

results="$work/results/ihp-sg13g2/lr_cal_fsm/base"
logs="$work/logs/ihp-sg13g2/lr_cal_fsm/base"
reports="$work/reports/ihp-sg13g2/lr_cal_fsm/base"
for file in "$results/6_final.odb" "$results/6_final.gds" "$logs/5_2_route.json"; do
    [ -s "$file" ] || fail "the flow wrote no $file"
done

# Route violations
# The detailed router's count of its last iteration, from the stage metrics.
violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
count = metrics.get("detailedroute__route__drc_errors")
if not isinstance(count, int):
    sys.exit("no detailedroute__route__drc_errors in " + sys.argv[1])
print(count)
PY
) || fail "no route violation count"

# Parasitics
# Maximum RC goes with the slow corner and minimum RC with the fast one.
export FSM_ODB="$results/6_final.odb"
export FSM_RCX_RULES="$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules"
FSM_RC_SCALE=1.11 FSM_SPEF="$work/slow.spef" openroad_step "$design/rcx.tcl" "$work/rcx_slow.log"
FSM_RC_SCALE=0.89 FSM_SPEF="$work/fast.spef" openroad_step "$design/rcx.tcl" "$work/rcx_fast.log"

# Slack
lib="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
timing="$work/slack.log"
FSM_SLOW_SPEF="$work/slow.spef" FSM_FAST_SPEF="$work/fast.spef" \
    FSM_SDC_FILE="$design/constraint.sdc" \
    FSM_SLOW_LIB="$lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
    FSM_FAST_LIB="$lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
    openroad_step "$design/slack.tcl" "$timing"
number='^-?[0-9]+\.[0-9]+$'
setup=$(sed -n 's/^fsm_setup_slack_ns = \(\S*\)$/\1/p' "$timing")
hold=$(sed -n 's/^fsm_hold_slack_ns = \(\S*\)$/\1/p' "$timing")
[[ $setup =~ $number && $hold =~ $number ]] || fail "the slack step printed no slack, see $timing"

if [ -n "${SIGNOFF_DIR:-}" ]; then
    cp "$timing" "$log" "$work"/rcx_*.log "$SIGNOFF_DIR/"
    if [ -f "$reports/5_route_drc.rpt" ]; then
        cp "$reports/5_route_drc.rpt" "$SIGNOFF_DIR/"
    fi
fi

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
