#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

work=build/flow
stage=asap7/hs_ctrl/base
orfs=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$PWD/$work")

stop() {
  echo "bench failed: $1" >&2
  exit 1
}

# LAYOUT
# A routed layout is kept while the sources, constraints, configuration and tools are unchanged,
# and the flow starts afresh on any change.
mkdir -p "$work"
inputs=$({ cat flow/config.mk flow/constraint.sdc flow/global_route.tcl rtl/*.sv; openroad -version; yosys -V; } | sha1sum | cut -d ' ' -f 1)
if [[ ! -f $work/inputs.sha1 || $(cat "$work/inputs.sha1") != "$inputs" || ! -f $work/results/$stage/6_final.spef ]]; then
  rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work/inputs.sha1"
  "${orfs[@]}" finish > "$work/orfs.log" 2>&1 || stop "the OpenROAD flow stopped, see $work/orfs.log"
  echo "$inputs" > "$work/inputs.sha1"
else
  echo "routed layout of the same inputs kept in $work"
fi

# FINAL TIMING
timing=()
rm -f "$work"/timing_*.log
for corner in slow fast; do
  log=$work/timing_$corner.log
  "${orfs[@]}" run RUN_SCRIPT="$PWD/flow/final_timing.tcl" RUN_LOG_NAME_STEM="timing_$corner" \
    TIMING_CORNER="$corner" > "$log" 2>&1 || stop "final timing at $corner stopped, see $log"
  timing+=("$log")
done

# FIGURES
python3 flow/figures.py --drc "$work/reports/$stage/5_route_drc.rpt" --route-log "$work/logs/$stage/5_2_route.log" \
  "${timing[@]}"
