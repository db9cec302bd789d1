#!/bin/sh
# routed sequencer through the stock ORFS flow on sky130hd, then its slack at the slow and fast corners
set -eu

root=$(pwd)
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "flow: missing tool $tool" >&2; exit 1; }
done

run_dir=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run_dir"
run_dir=$(cd "$run_dir" && pwd)
work="$run_dir/orfs"
rm -rf "$work"
mkdir -p "$work"

# stock flow
start=$(date +%s)
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2 > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: ORFS failed, log in $work/flow.log" >&2
  exit 1
fi
echo "flow took $(( $(date +%s) - start )) s"

results="$work/results/sky130hd/sequencer/base"
logs="$work/logs/sky130hd/sequencer/base"
reports="$work/reports/sky130hd/sequencer/base"
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log"; do
  [ -s "$file" ] || { echo "flow: missing $file" >&2; exit 1; }
done

# The router's report and the antenna report stay empty when clean, so the counts are read from
# the routing log, the last detailed-route iteration and the check after antenna repair.
for file in "$reports/5_route_drc.rpt" "$reports/drt_antennas.log"; do
  [ -f "$file" ] || { echo "flow: missing $file" >&2; exit 1; }
done
drc=$(sed -n 's/.*DRT-0199.*Number of violations = \([0-9][0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
antenna=$(sed -n 's/.*ANT-0002.*Found \([0-9][0-9]*\) net violations.*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$drc" ] || { echo "flow: no violation count in 5_2_route.log" >&2; exit 1; }
[ -n "$antenna" ] || { echo "flow: no antenna count in 5_2_route.log" >&2; exit 1; }

# one corner a session, with the flow's own views
for corner in slow fast; do
  name=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  lib=$(make -s -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" "print-$name" | sed -n "s/^$name: //p")
  [ -f "$lib" ] || { echo "flow: no Liberty file for $corner" >&2; exit 1; }
  LIBERTY="$lib" ODB="$results/6_final.odb" SPEF="$results/6_final.spef" SDC="$root/flow/constraint.sdc" \
    openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "$run_dir/timing_$corner.log" 2>&1 || {
      tail -n 20 "$run_dir/timing_$corner.log" >&2
      echo "flow: timing at $corner failed" >&2
      exit 1
    }
done

python3 - "$run_dir" "$drc" "$antenna" <<'PY'
import re
import sys

run_dir, drc, antenna = sys.argv[1], int(sys.argv[2]), int(sys.argv[3])
figures = {}
for corner in ("slow", "fast"):
    text = open(f"{run_dir}/timing_{corner}.log").read()
    for name in ("setup", "hold", "area", "cells"):
        found = re.findall(rf"^{name}_figure (\S+)$", text, re.M)
        if len(found) != 1:
            sys.exit(f"flow: no {name} figure in timing_{corner}.log")
        figures.setdefault(name, []).append(float(found[0]))
print(f"standard cells (without fill and taps): {int(figures['cells'][0])}")
print(f"setup_slack_ns = {min(figures['setup']):.4f}")
print(f"hold_slack_ns = {min(figures['hold']):.4f}")
print(f"route_violations = {drc + antenna}")
print(f"core_area_um2 = {figures['area'][0]:.1f}")
PY
