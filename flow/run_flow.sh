#!/bin/sh
# test_logic through OpenROAD-flow-scripts on ihp-sg13g2 (flow/run_flow.sh OUTPUT_DIR)
set -eu

out=${1:?usage: flow/run_flow.sh OUTPUT_DIR}
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts' flow folder}"
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$out"
out=$(cd "$out" && pwd)
start=$(date +%s)
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"

lib="$FLOW_HOME/platforms/ihp-sg13g2/lib"
results="$out/results/ihp-sg13g2/test_logic/base"
logs="$out/logs/ihp-sg13g2/test_logic/base"

# synthesis to GDS, two threads
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$out" NUM_CORES=2 finish \
    > "$out/flow.log" 2>&1; then
  tail -30 "$out/flow.log"
  echo "run_flow: the flow failed, see $out/flow.log" >&2
  exit 1
fi

# Time the routed block with one corner loaded at a time, so that neither corner's clock latency
# leaks into the other's checks.
timing() {
  if ! LIBERTY="$lib/$2" RESULTS="$results" DELAY=$3 \
      sta -no_init -no_splash -exit "$here/timing.tcl" > "$out/timing_$1.rpt" 2>&1; then
    tail -20 "$out/timing_$1.rpt"
    echo "run_flow: OpenSTA failed at the $1 corner" >&2
    exit 1
  fi
}

timing slow sg13g2_stdcell_slow_1p08V_125C.lib max
timing fast sg13g2_stdcell_fast_1p32V_m40C.lib min

# figures
figure() {
  if ! printf '%s\n' "$2" | grep -Eqx -- '-?[0-9]+(\.[0-9]+)?'; then
    echo "run_flow: no figure for $1 in $3" >&2
    exit 1
  fi
}

setup=$(awk '/^worst slack max / {count++; value = $4} END {if (count == 1) print value}' "$out/timing_slow.rpt")
hold=$(awk '/^worst slack min / {count++; value = $4} END {if (count == 1) print value}' "$out/timing_fast.rpt")
violations=$(sed -n 's/^[[:space:]]*"detailedroute__route__drc_errors": *\([0-9]*\),*$/\1/p' \
  "$logs/5_2_route.json" 2>/dev/null || true)
figure setup_slack_ns "$setup" "$out/timing_slow.rpt"
figure hold_slack_ns "$hold" "$out/timing_fast.rpt"
figure route_violations "$violations" "$logs/5_2_route.json"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
echo "run_flow: $(($(date +%s) - start)) s on 2 threads" >&2
