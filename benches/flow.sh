#!/usr/bin/env bash
# Calibration logic through the stock OpenROAD flow
set -euo pipefail
root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
cd "$work"
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# run the flow from RTL to a routed block
echo "running the OpenROAD flow in $work"
rm -rf results logs reports objects
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
  WORK_HOME="$work" NUM_CORES="$(nproc)" OR_SEED=1 > flow.log 2>&1 || { tail -40 flow.log; exit 1; }
results=$work/results/sky130hd/cal_ctrl/base
test -f "$results/6_final.odb" || { echo "the flow left no 6_final.odb"; exit 1; }

# count routing and antenna violations
drc=$(grep -c '^violation type' "$work/reports/sky130hd/cal_ctrl/base/5_route_drc.rpt" || true)
antenna=$(sed -n 's/.*Found \([0-9]*\) net violations.*/\1/p' "$work/logs/sky130hd/cal_ctrl/base/5_2_route.log" | tail -1)
[ -n "$antenna" ] || { echo "no antenna check in the route log"; exit 1; }

# time the routed block at each library corner on its own
slack() {
  FLOW_RESULTS=$results CORNER_LIB=$lib_dir/$1 PROJECT_ROOT=$root \
    openroad -exit -no_init "$root/flow/slack.tcl" > "slack_$2.log" 2>&1
  setup=$(sed -n 's/^worst slack max \(.*\)$/\1/p' "slack_$2.log")
  hold=$(sed -n 's/^worst slack min \(.*\)$/\1/p' "slack_$2.log")
  [ -n "$setup" ] && [ -n "$hold" ] || { echo "no slack in slack_$2.log"; cat "slack_$2.log"; exit 1; }
  echo "setup_slack_$2_ns = $setup"
  echo "hold_slack_$2_ns = $hold"
}
slack sky130_fd_sc_hd__ss_n40C_1v60.lib slow
slack sky130_fd_sc_hd__ff_n40C_1v95.lib fast

echo "drc_violations = $drc"
echo "antenna_violations = $antenna"
echo "violations = $((drc + antenna))"
