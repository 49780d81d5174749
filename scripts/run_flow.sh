#!/usr/bin/env bash
# Calibration logic through the stock flow

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
pdk_root=${PDK_ROOT:-/opt/pdk}
lib_dir=$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib
work=$root/build/flow
results=$work/results/sky130hd/pranull_cal/base
logs=$work/logs/sky130hd/pranull_cal/base
start=$SECONDS

say() { echo "run_flow: $*"; }
fail() { echo "run_flow: FAILED: $*" >&2; exit 1; }

# Check the tools and inputs
for tool in make openroad yosys klayout python3; do
  command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
for file in "$flow_home/Makefile" /opt/signoff/sdc.tcl \
    "$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib" "$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
    "$root/rtl/pranull_cal.sv" "$root/flow/config.mk" "$root/flow/constraint.sdc" "$root/flow/timing.tcl"; do
  [[ -s $file ]] || fail "missing $file"
done

# Start from an empty work folder
# The tools run inside it with a private HOME, because yosys and KLayout write their
# history and settings there.
rm -rf "$work"
mkdir -p "$work/timing" "$work/home"
cd "$work"
export HOME=$work/home

# Run the flow stage by stage
flow_make=(make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
  FLOW_HOME="$flow_home" PDK_ROOT="$pdk_root" WORK_HOME="$work" NUM_CORES=2)
for stage in synth floorplan place cts route finish; do
  say "$stage"
  stage_start=$SECONDS
  if ! "${flow_make[@]}" "$stage" > "$work/$stage.log" 2>&1; then
    tail -n 30 "$work/$stage.log" >&2
    fail "stage $stage, see build/flow/$stage.log"
  fi
  say "$stage done in $((SECONDS - stage_start)) s"
done
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [[ -s $results/$file ]] || fail "the flow wrote no $file"
done

# Read the router's violation count
# The metric and the router's last count must agree.
say "reading route violations"
metric=$(python3 -c '
import json, sys
value = json.load(open(sys.argv[1])).get("detailedroute__route__drc_errors")
if not isinstance(value, int):
    sys.exit("no detailedroute__route__drc_errors")
print(value)
' "$logs/5_2_route.json") || fail "no violation count in $logs/5_2_route.json"
router=$(sed -n 's/.*DRT-0199\].*Number of violations = \([0-9][0-9]*\)\..*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[[ -n $router ]] || fail "no violation count in $logs/5_2_route.log"
[[ $metric == "$router" ]] || fail "route metric says $metric violations, router log says $router"
violations=$router
say "route violations $violations"

# Time each corner in a session of its own
declare -A corner_lib=([slow]=ss_100C_1v60 [fast]=ff_n40C_1v95)
setup_values=()
hold_values=()
for corner in slow fast; do
  say "timing at $corner (${corner_lib[$corner]})"
  log=$work/timing/$corner.log
  if ! TIMING_CORNER=$corner \
      TIMING_LIB=$lib_dir/sky130_fd_sc_hd__${corner_lib[$corner]}.lib \
      TIMING_ODB=$results/6_final.odb \
      TIMING_SPEF=$results/6_final.spef \
      TIMING_SDC=$root/flow/constraint.sdc \
      TIMING_REPORT=$work/timing/$corner.rpt \
      openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "timing at $corner, see build/flow/timing/$corner.log"
  fi
  line=$(grep -E "^corner $corner setup_ns -?[0-9]+\.[0-9]+ hold_ns -?[0-9]+\.[0-9]+$" "$log" | tail -n 1) \
    || fail "no slack line in build/flow/timing/$corner.log"
  read -r _ _ _ setup _ hold <<< "$line"
  setup_values+=("$setup")
  hold_values+=("$hold")
  say "$corner setup slack $setup ns, hold slack $hold ns"
  grep "^corner $corner max_slew" "$log" | sed 's/^/run_flow: /' || true
done

# Take the worst of both corners
worst() { printf '%s\n' "$@" | sort -g | head -n 1; }
setup_slack=$(worst "${setup_values[@]}")
hold_slack=$(worst "${hold_values[@]}")

say "finished in $((SECONDS - start)) s"
echo "setup_slack_ns = $setup_slack"
echo "hold_slack_ns = $hold_slack"
echo "route_violations = $violations"
