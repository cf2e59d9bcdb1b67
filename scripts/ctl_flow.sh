#!/usr/bin/env bash
# Controller OpenROAD flow and sign-off timing

set -euo pipefail
cd "$(dirname "$0")/.."

root=$(pwd)
work=${CTL_FLOW_WORK:-build/ctl_flow}
results=$work/results/sky130hd/ldo_controller/base
logs=$work/logs/sky130hd/ldo_controller/base
reports=$work/reports/sky130hd/ldo_controller/base
liberty_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# Run the stock flow from the work folder
# The flow writes scratch files into its working directory, so it runs there.
echo "ctl_flow: running the flow in $work"
start=$(date +%s)
(
  cd "$work"
  TMPDIR=/tmp make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/rtl/flow/config.mk" CTL_FLOW_ROOT="$root" WORK_HOME=. \
    NUM_CORES=2 ${CTL_FLOW_MAKE_ARGS:-} > flow.log 2>&1
) || { tail -30 "$work/flow.log"; echo "ctl_flow: flow failed" >&2; exit 1; }
echo "ctl_flow: flow took $(( $(date +%s) - start )) s"

# Time each corner in its own session
for corner in slow:ss_n40C_1v60 fast:ff_n40C_1v95; do
  name=${corner%%:*}
  echo "ctl_flow: timing the $name corner"
  CTL_FLOW_RESULTS=$results CTL_FLOW_SDC=rtl/flow/constraint.sdc \
    CTL_FLOW_LIBERTY=$liberty_dir/sky130_fd_sc_hd__${corner#*:}.lib \
    sta -no_splash -exit rtl/flow/judge.tcl > "$work/sta_$name.log" 2>&1 \
    || { tail -20 "$work/sta_$name.log"; echo "ctl_flow: timing failed at $name" >&2; exit 1; }
done

# Read the figures
# Violations are the detailed router's (5_route_drc.rpt and its count in
# 5_2_route.log) plus the nets that check_antennas flags after routing
# (drt_antennas.log and its count in the same log).
python3 scripts/ctl_flow_report.py \
  --drc "$reports/5_route_drc.rpt" --antenna "$reports/drt_antennas.log" \
  --route-log "$logs/5_2_route.log" --slow "$work/sta_slow.log" --fast "$work/sta_fast.log"
