#!/usr/bin/env bash
# =============================================================================
#  fsm_reset.sh                  Icarus reset test, RTL and gate netlist
# =============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

cells="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
work="${SIGNOFF_DIR:-build/tb}"
mkdir -p "$work"

# RTL
iverilog -g2012 -o "$work/reset_rtl.vvp" tb/lr_cal_fsm_reset_tb.sv rtl/lr_cal_fsm.sv
rtl=$(vvp -n "$work/reset_rtl.vvp" | tee "$work/reset_rtl.log" | sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p')

# synthesised netlist on the kit's cell models; Icarus warns that it
# ignores their specify paths, which carry no function
iverilog -g2012 -o "$work/reset_gates.vvp" tb/lr_cal_fsm_reset_tb.sv build/rtl/lr_cal_fsm.v \
    "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" 2> "$work/reset_gates.build.log"
gates=$(vvp -n "$work/reset_gates.vvp" | tee "$work/reset_gates.log" | sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p')

if [ -z "$rtl" ] || [ -z "$gates" ]; then
    echo "reset test printed no count" >&2
    exit 1
fi
echo "unknown_outputs = $((rtl + gates))"
