#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

for tool in make openroad yosys; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not installed" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "error: no OpenROAD-flow-scripts under FLOW_HOME" >&2; exit 1; }
[ -d "${PDK_ROOT:-}/sky130A" ] || { echo "error: no sky130A kit under PDK_ROOT" >&2; exit 1; }

if [ -n "${SIGNOFF_DIR:-}" ]; then work=$SIGNOFF_DIR/flow; else work=$root/build/flow; fi
results=$work/results/sky130hd/yl_trim/base
logs=$work/logs/sky130hd/yl_trim/base
reports=$work/reports/sky130hd/yl_trim/base

# flow from a clean folder
# variables given to an outer make would reach the flow's own through MAKEFLAGS, so they are dropped
unset MAKEFLAGS MFLAGS MAKELEVEL
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FLOW_HOME="$FLOW_HOME" \
     WORK_HOME="$work" NUM_CORES=2 finish > "$work/make.log" 2>&1; then
  tail -n 40 "$work/make.log" >&2
  echo "error: the flow failed, see $work/make.log" >&2
  exit 1
fi
for file in 1_2_yosys.v 6_final.odb 6_final.spef; do
  [ -s "$results/$file" ] || { echo "error: the flow wrote no $file" >&2; exit 1; }
done

# slack, one corner at a time
for corner in slow fast; do
  lib=$(make -s -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" "print-${corner^^}_LIB_FILES" \
        | sed -n 's/^[A-Z_]*: //p')
  [ -f "$lib" ] || { echo "error: flow/config.mk names no $corner Liberty file" >&2; exit 1; }
  log=$work/slack_$corner.log
  if ! TRIM_CORNER=$corner TRIM_LIB=$lib TRIM_RESULTS=$results TRIM_REPORTS=$reports \
       TRIM_SDC=$root/flow/constraint.sdc \
       openroad -no_init -threads 2 -exit flow/slack.tcl > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    echo "error: timing at the $corner corner failed, see $log" >&2
    exit 1
  fi
  figures=$(grep -E "^(setup|hold)_slack_${corner}_ns = -?[0-9.]+$" "$log") || true
  [ "$(printf '%s\n' "$figures" | grep -c .)" -eq 2 ] \
    || { echo "error: no setup and hold slack at the $corner corner in $log" >&2; exit 1; }
  printf '%s\n' "$figures"
done

# router's count after its last pass
violations=$(grep -oE 'Number of violations = [0-9]+' "$logs/5_2_route.log" | tail -n 1 | grep -oE '[0-9]+$') \
  || { echo "error: no violation count in $logs/5_2_route.log" >&2; exit 1; }
echo "route_violations = $violations"
