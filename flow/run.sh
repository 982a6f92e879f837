#!/usr/bin/env bash
# Controller through the stock OpenROAD flow, then timing and DRC of the routed block
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_dir=$root/flow
work=$root/build/flow

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for tool in make openroad yosys; do
  command -v $tool > /dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done

# Fresh run
rm -rf "$work"
mkdir -p "$work"
cd "$work"
started=$(date +%s)

echo "flow: synthesis to final layout, log in build/flow/flow.log"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "flow: the stock flow failed" >&2
  exit 1
fi

export FLOW_RESULTS=$work/results/sky130hd/controller/base
export FLOW_SDC=$flow_dir/constraint.sdc
for file in 6_final.odb 6_final.spef; do
  test -s "$FLOW_RESULTS/$file" || { echo "flow: $file missing" >&2; exit 1; }
done

# One corner loaded at a time
declare -A corner_lib=(
  [slow]=sky130_fd_sc_hd__ss_n40C_1v28.lib
  [fast]=sky130_fd_sc_hd__ff_n40C_1v56.lib
)
setup=""
hold=""
for corner in slow fast; do
  FLOW_CORNER=$corner FLOW_LIB=$kit_lib/${corner_lib[$corner]} \
    FLOW_FIGURES=$work/timing_$corner.txt \
    openroad -exit -no_init "$flow_dir/corner_timing.tcl" > timing_$corner.log 2>&1 || {
    tail -n 20 timing_$corner.log >&2
    echo "flow: timing at $corner failed" >&2
    exit 1
  }
  read -r name _ corner_setup _ corner_hold < timing_$corner.txt
  [[ $name == "$corner" ]] || { echo "flow: unreadable timing_$corner.txt" >&2; exit 1; }
  echo "flow: $corner corner, setup slack $corner_setup ns, hold slack $corner_hold ns"
  setup=$(python3 -c "print(min(float(x) for x in '$setup $corner_setup'.split()))")
  hold=$(python3 -c "print(min(float(x) for x in '$hold $corner_hold'.split()))")
done

# Final route
export FLOW_DRC_REPORT=$work/final_drc.rpt
openroad -exit -no_init "$flow_dir/route_check.tcl" > route_check.log 2>&1 || {
  tail -n 20 route_check.log >&2
  echo "flow: DRC check of the final route failed" >&2
  exit 1
}
test -f "$FLOW_DRC_REPORT" || { echo "flow: no DRC report" >&2; exit 1; }
violations=$(grep -c '^violation type:' "$FLOW_DRC_REPORT" || true)
router=$(python3 -c "import json; print(json.load(open('$work/logs/sky130hd/controller/base/5_2_route.json'))['detailedroute__route__drc_errors'])")
echo "flow: the detailed router ended with $router violations"

echo "flow: parasitics from the flow's OpenRCX SPEF, done in $(( $(date +%s) - started )) s"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $violations"
