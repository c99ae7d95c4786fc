#!/bin/bash
# Takes the calibration logic through the stock flow and prints its figures. Slack, power and
# leakage are OpenSTA estimates on the routed netlist with the flow's own extraction.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export HOKDROOP_ROOT=$root

rm -rf "$work"
mkdir -p "$work"

# stock flow, run from the build folder so that nothing lands in the flow's own tree
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi

results=$work/results/sky130hd/hokdroop_cal/base
reports=$work/reports/sky130hd/hokdroop_cal/base
logs=$work/logs/sky130hd/hokdroop_cal/base

# final timing and power, one Liberty corner a session
report() {
  LIBERTY=$lib_dir/sky130_fd_sc_hd__$1.lib HOKDROOP_CORNER=$2 REPORT=$3 \
    NETLIST=$results/6_final.v SPEF=$results/6_final.spef SDC=$root/flow/constraint.sdc \
    sta -no_init -no_splash -exit "$root/flow/report.tcl" > "$work/sta_$2.log" 2>&1 \
    || { tail -n 20 "$work/sta_$2.log" >&2; exit 1; }
  grep -E '^[a-z_]+ = ' "$work/sta_$2.log"
}
{
  report ss_100C_1v60 slow timing
  report ff_n40C_1v95 fast timing
  report tt_025C_1v80 typical power
} > "$work/figures.txt"

python3 "$root/flow/figures.py" "$work/figures.txt" "$reports/5_route_drc.rpt" \
  "$reports/drt_antennas.log" "$logs/5_2_route.log"
