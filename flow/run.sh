#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

stop() {
  echo "bench failed: $1" >&2
  exit 1
}

# RUN FOLDER
# Every run builds from nothing in its own folder. A bench's run works in its SIGNOFF_DIR, and
# make flow, outside any bench, in build/flow, which no bench reads.
run=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
work=$run/orfs
rm -rf "$work"
mkdir -p "$work"
stage=asap7/hs_ctrl/base
results=$work/results/$stage
logs=$work/logs/$stage

# THREADS
# signoff runs as many benches at once as it has cores and the flow holds one of their core
# tokens, so two flow threads on a 2-core machine would put three threads on two cores. The flow
# takes all but two cores of its affinity and at least one: one thread on two or three cores, six
# on eight, where it outlasts the other benches. nproc is not used, because it follows
# OMP_NUM_THREADS, which signoff sets to 1.
cores=$(python3 -c "import os; print(len(os.sched_getaffinity(0)))")
threads=$(( cores > 3 ? cores - 2 : 1 ))
orfs=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work"
      NUM_CORES="$threads")
echo "flow threads: $threads of $cores cores" >&2

# HANDOVER
# A clean run leaves its built tree in build/flow_handover for the layout fault. A copy of the
# project given build/flow_given (moved there from the handover by the fault's build command)
# takes up that stage once, moves it into its own run folder, and redoes the flow from global
# routing on. No run reads the handover folder itself.
handover=build/flow_handover
given=build/flow_given
if [[ -d $given ]]; then
  mv "$given" "$run/given"
  mkdir -p "$results"
  cp "$run/given/4_cts.odb" "$run/given/4_cts.sdc" "$results/" || stop "the handed-over tree is incomplete"
  echo "flow redone from global routing on the tree handed over in $given" >&2
else
  rm -rf "$handover"
  mkdir -p "$handover"
  "${orfs[@]}" cts > "$work/orfs_to_cts.log" 2>&1 || stop "the OpenROAD flow stopped before global routing, see $work/orfs_to_cts.log"
  cp "$results/4_cts.odb" "$results/4_cts.sdc" "$handover/"
fi

# ROUTING
# The steps from global routing on run as the flow's do- targets, which take the tree as it
# lies, so both starts build the same way.
if ! "${orfs[@]}" do-5_1_grt > "$work/orfs_grt.log" 2>&1; then
  # A global route that ends with overflow stops the flow. Its overflow count is then the
  # figure for route violations, and the timing figures stay unprinted, so their rows fail.
  overflow=$(python3 flow/figures.py --overflow "$logs/5_1_grt.log") \
    || stop "global routing stopped, see $work/orfs_grt.log"
  echo "global routing stopped with overflow $overflow, see $logs/5_1_grt.log" >&2
  echo "route_violations = $overflow"
  exit 0
fi
"${orfs[@]}" do-5_2_route do-5_3_fillcell do-5_route do-5_route.sdc do-finish > "$work/orfs_route.log" 2>&1 \
  || stop "the OpenROAD flow stopped after global routing, see $work/orfs_route.log"

# FINAL TIMING
timing=()
for corner in slow fast; do
  log=$work/timing_$corner.log
  "${orfs[@]}" run RUN_SCRIPT="$PWD/flow/final_timing.tcl" RUN_LOG_NAME_STEM="timing_$corner" \
    TIMING_CORNER="$corner" > "$log" 2>&1 || stop "final timing at $corner stopped, see $log"
  timing+=("$log")
done

# FIGURES
python3 flow/figures.py --drc "$work/reports/$stage/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
  "${timing[@]}"

# GDS
# make flow streams the GDS for the layout picture. A bench leaves it out, since no row reads it.
if [[ -z ${SIGNOFF_DIR:-} ]]; then
  "${orfs[@]}" do-gds > "$work/orfs_gds.log" 2>&1 || stop "the GDS was not streamed, see $work/orfs_gds.log"
fi
