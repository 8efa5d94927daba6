#!/bin/sh
# sar_ctrl through the stock OpenROAD flow, with the timing of each corner
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
orfs() {
  make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" "$@"
}

# Fresh run folder
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"

# The flow starts from the run folder, so that tools which write into their
# working folder (OpenRCX) stay out of FLOW_HOME.
cd "$work"
export PYTHONDONTWRITEBYTECODE=1
start=$(date +%s)
status=0
orfs > "$work/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow failed (exit $status), see $work/flow.log" >&2
  exit "$status"
fi

# Timing, one corner a session
# With both corners loaded, OpenSTA mixes their latencies on the generated
# clock CLKC, so every corner is timed on its own, as sign-off does.
results=$(orfs print-RESULTS_DIR | sed -n 's/^RESULTS_DIR: //p')
reports=$(orfs print-REPORTS_DIR | sed -n 's/^REPORTS_DIR: //p')
logs=$(orfs print-LOG_DIR | sed -n 's/^LOG_DIR: //p')
for corner in slow fast; do
  upper=$(echo "$corner" | tr a-z A-Z)
  lib=$(orfs "print-${upper}_LIB_FILES" | sed -n "s/^${upper}_LIB_FILES: *//p")
  TIMING_CORNER=$corner TIMING_LIB=$lib RESULTS_DIR=$results REPORTS_DIR=$reports \
    PLASAR_SDC=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -exit -threads 2 "$root/flow/final_timing.tcl" \
    > "$logs/6_timing_$corner.log" 2>&1 || {
      tail -n 20 "$logs/6_timing_$corner.log" >&2
      echo "timing of corner $corner failed, see $logs/6_timing_$corner.log" >&2
      exit 1
    }
done

end=$(date +%s)
echo "wall_time_s = $((end - start))" > "$work/wall_time.txt"
echo "flow done in $((end - start)) s, log in $work/flow.log" >&2
