#!/usr/bin/env bash
# trim_reg through the stock flow to a routed, checked block under build/flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/ihp-sg13g2/trim_reg/base
reports=$work/reports/ihp-sg13g2/trim_reg/base

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
# from scratch every time, because the stock flow's make does not see this script or the sdc change
rm -rf "$work"
mkdir -p "$work"

# stock flow on two threads
# make runs in build/flow, because the flow writes scratch files into its working folder
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  PROJECT_ROOT="$root" NUM_CORES=2 finish drc) > "$work/flow.log" 2>&1 \
  || { echo "error: flow failed, see $work/flow.log" >&2; exit 1; }

# own timing at each corner alone, derate from the sdc
for corner in slow fast; do
  case $corner in
    slow) liberty=sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  rm -f "$work/trim_reg_$corner.timing"
  CORNER=$corner LIBERTY=$liberty RESULTS="$results" SDC="$root/flow/trim_reg.sdc" \
    PLATFORM_DIR="$FLOW_HOME/platforms/ihp-sg13g2" WORK="$work" \
    openroad -no_init -exit -threads 2 "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
    || { echo "error: timing failed at $corner, see $work/sta_$corner.log" >&2; exit 1; }
done

# reset test on the routed netlist, with the kit's cell models
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
iverilog -g2012 -I "$root/tb" -s trim_reg_reset_tb -o "$work/reset_gates.vvp" "$results/6_final.v" \
  "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" "$root/tb/trim_reg_reset_tb.sv" > "$work/reset_gates.log" 2>&1 \
  || { echo "error: routed netlist does not compile, see $work/reset_gates.log" >&2; exit 1; }
(cd "$work" && vvp -n reset_gates.vvp >> reset_gates.log 2>&1) \
  || { echo "error: reset test stopped, see $work/reset_gates.log" >&2; exit 1; }
grep -qE '^result checks=[1-9][0-9]* failures=0$' "$work/reset_gates.log" \
  || { echo "error: reset test of the routed netlist failed, see $work/reset_gates.log" >&2; exit 1; }

# spice view of the routed netlist with its extracted net capacitance
"${PYTHON:-python3}" "$root/flow/spice_view.py" "$results/6_final.v" \
  "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" \
  "$work/trim_reg.sp" "$results/6_final.spef"
