#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
cd "$out"
rm -rf logs objects reports results

platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$out/results/ihp-sg13g2/sinc3/base
logs=$out/logs/ihp-sg13g2/sinc3/base

fail() {
  echo "run.sh: $1" >&2
  exit 1
}

# FLOW
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES=2 finish \
  > flow.log 2>&1 || fail "the flow stopped, see $out/flow.log"

# DRC
# The flow's own deck runs without its density rules. They bound the density of a whole chip
# after its fill, which this block alone does not reach even with the flow's metal fill.
klayout -b -zz -rd in_gds="$results/6_final.gds" -rd report_file="$out/drc.lyrdb" -rd densityRules=false \
  -r "$platform/drc/sg13g2_minimal.lydrc" > drc.log 2>&1 || fail "KLayout DRC stopped, see $out/drc.log"

# TIMING
# Each corner is loaded alone, as sign-off reads it.
for corner in slow fast; do
  case $corner in
    slow) library=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) library=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  LIB_FILE=$library RESULTS=$results CORNER=$corner openroad -no_init -exit -threads 1 "$root/flow/timing.tcl" \
    > "timing_$corner.log" 2>&1 || fail "OpenSTA stopped at the $corner corner, see $out/timing_$corner.log"
done

# FIGURES
cd "$root"
python3 bench/post/flow_figures.py --slow "$out/timing_slow.log" --fast "$out/timing_fast.log" \
  --route "$logs/5_2_route.json" --drc "$out/drc.lyrdb"
times > "$out/times.txt"
awk 'NR == 2 { split($1, user, /[ms]/); split($2, kernel, /[ms]/)
  printf "cpu_s = %.0f\n", 60 * (user[1] + kernel[1]) + user[2] + kernel[2] }' "$out/times.txt"
