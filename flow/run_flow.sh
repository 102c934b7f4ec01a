#!/usr/bin/env bash
# JURAM sequencer flow
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/flow}"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
platform="$flow_home/platforms/ihp-sg13g2"
results="$work/orfs/results/ihp-sg13g2/juram_seq/base"

# Liberty of each corner, as the platform's SLOW, TYP and FAST lists name them
declare -A liberty=(
  [slow]="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
  [typical]="$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
  [fast]="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"
)

fail() {
  echo "flow: $*" >&2
  exit 1
}

# check the tools and the kit
[ -f "$flow_home/Makefile" ] || fail "no OpenROAD flow scripts at $flow_home"
for tool in make yosys openroad python3; do
  command -v "$tool" > /dev/null || fail "missing tool: $tool"
done
for file in "${liberty[@]}" "$platform/rcx_patterns.rules"; do
  [ -f "$file" ] || fail "missing kit file $file"
done

# copy the design into an empty run folder
# The stock flow runs on this copy, so nothing of it lands beside the tracked files.
rm -rf "$work/design" "$work/orfs" "$work/timing" "$work/route.json"
mkdir -p "$work/design" "$work/timing"
cp "$root/flow/config.mk" "$root/flow/constraint.sdc" "$root/flow/tracks.tcl" \
  "$root/flow/fastroute.tcl" "$root/rtl/juram_seq.sv" "$work/design/"

# run the stages on two threads, leaving the other cores to the benches beside this one
for stage in synth floorplan place cts route; do
  echo "flow: $stage"
  start=$SECONDS
  make -C "$flow_home" DESIGN_CONFIG="$work/design/config.mk" WORK_HOME="$work/orfs" \
    NUM_CORES=2 "$stage" > "$work/$stage.log" 2>&1 || {
    tail -n 20 "$work/$stage.log" >&2
    fail "$stage failed, see $work/$stage.log"
  }
  echo "flow: $stage done in $((SECONDS - start)) s"
done
[ -f "$results/5_route.odb" ] || fail "the flow left no routed database"
cp "$work/orfs/logs/ihp-sg13g2/juram_seq/base/5_2_route.json" "$work/route.json" ||
  fail "the detailed router left no metrics"

# time the routed sequencer at each corner on its own
for corner in slow fast typical; do
  echo "flow: timing at the $corner corner"
  TIMING_CORNER="$corner" TIMING_LIBERTY="${liberty[$corner]}" TIMING_ODB="$results/5_route.odb" \
    TIMING_SDC="$work/design/constraint.sdc" TIMING_RCX_RULES="$platform/rcx_patterns.rules" \
    TIMING_REPORT="$work/timing/$corner" \
    openroad -exit -no_init -threads 1 "$root/flow/timing.tcl" > "$work/timing/$corner.log" 2>&1 || {
    tail -n 20 "$work/timing/$corner.log" >&2
    fail "timing at the $corner corner failed"
  }
done

# read the figures
python3 "$root/flow/flow_figures.py" "$work" "$@"
