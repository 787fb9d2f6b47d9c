#!/usr/bin/env bash
# SAR controller through the OpenROAD flow

set -uo pipefail

fail() {
  echo "ERROR: $*" >&2
  exit 1
}

# pick the build folder: the argument, else $SIGNOFF_DIR, else build/flow
project=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
build=${1:-${SIGNOFF_DIR:-$project/build/flow}}
mkdir -p "$build" || fail "cannot create $build"
build=$(cd "$build" && pwd)

# check the tools
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow"
for tool in openroad yosys klayout make; do
  command -v $tool > /dev/null || fail "$tool not found"
done
[ -x /usr/bin/time ] || fail "/usr/bin/time not found"

design=sar_controller
platform=ihp-sg13g2
results=$build/results/$platform/$design/base
logs=$build/logs/$platform/$design/base
reports=$build/reports/$platform/$design/base

# Start from an empty tree, because the flow does not notice changes to config.mk.
rm -rf "$build/results" "$build/logs" "$build/objects" "$build/reports"

# run the flow
echo "flow: $design on $platform in $build"
cd "$build"
: > "$build/flow.log"
/usr/bin/time -v -o "$build/time.txt" \
  make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$project/flow/config.mk" \
    WORK_HOME="$build" \
    NUM_CORES="${NUM_CORES:-2}" \
    OPENROAD_EXE="$(command -v openroad)" \
    YOSYS_EXE="$(command -v yosys)" \
    > "$build/flow.log" 2>&1 &
make_pid=$!
tail -n +1 -f "$build/flow.log" --pid=$make_pid |
  grep --line-buffered -E '^Running .*, stage |/synth\.sh .*/synth\.tcl ' |
  sed -u -e 's/.*\/synth\.tcl .*/Running synth.tcl, stage 1_2_yosys/' -e 's/^/flow: /'
wait $make_pid
status=$?
if [ $status -ne 0 ]; then
  tail -n 40 "$build/flow.log" >&2
  fail "the flow stopped with status $status, see $build/flow.log"
fi

# report the run time
wall=$(sed -n 's/.*Elapsed (wall clock) time (h:mm:ss or m:ss): //p' "$build/time.txt")
user=$(sed -n 's/.*User time (seconds): //p' "$build/time.txt")
system=$(sed -n 's/.*System time (seconds): //p' "$build/time.txt")
echo "flow: finished in $wall, CPU $user s user and $system s system"

# check the final results
for file in "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef" "$logs/5_2_route.log"; do
  [ -s "$file" ] || fail "missing $file"
done

# Take the count after the last pass of the detailed router, and compare it
# with the violations listed in its report. The report is empty when the
# routing is clean, but it must exist.
violations=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[[ $violations =~ ^[0-9]+$ ]] || fail "no violation count in $logs/5_2_route.log"
route_report=$reports/5_route_drc.rpt
[ -f "$route_report" ] || fail "missing $route_report, so the $violations violations of the route log can't be checked"
listed=$(grep -c "violation type" "$route_report")
[ "$listed" -eq "$violations" ] || fail "the route log gives $violations violations, $route_report lists $listed"

# time each corner in a session of its own
declare -A slack
for corner in slow fast; do
  case $corner in
    slow) lib=$FLOW_HOME/platforms/$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$FLOW_HOME/platforms/$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  [ -f "$lib" ] || fail "missing $lib"
  echo "flow: timing at the $corner corner"
  log=$build/timing_$corner.log
  TIMING_LIB=$lib TIMING_ODB=$results/6_final.odb TIMING_SDC=$results/6_final.sdc TIMING_SPEF=$results/6_final.spef \
    openroad -no_init -no_splash -exit "$project/flow/final_timing.tcl" > "$log" 2>&1 ||
    fail "timing at the $corner corner failed, see $log"
  grep -q "^\(Error\|\[ERROR\)" "$log" && fail "timing at the $corner corner reported errors, see $log"
  for check in max min; do
    value=$(sed -n "s/^worst slack $check \(.*\)$/\1/p" "$log")
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no $check slack in $log"
    slack[$corner,$check]=$value
  done
done

echo "route_violations = $violations"
echo "setup_slack_slow_ns = ${slack[slow,max]}"
echo "hold_slack_slow_ns = ${slack[slow,min]}"
echo "setup_slack_fast_ns = ${slack[fast,max]}"
echo "hold_slack_fast_ns = ${slack[fast,min]}"
