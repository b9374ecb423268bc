#!/usr/bin/env bash
# Runs one Icarus bench of the test logic: logic.sh BENCH.sv FIGURE [FOLDER]
set -uo pipefail

bench=${1:?give the bench source}
figure=${2:?give the figure name}
folder=${3:-${SIGNOFF_DIR:?give a folder or set SIGNOFF_DIR}}
root=$(cd "$(dirname "$0")/.." && pwd)
top=$(basename "$bench" .sv)

mkdir -p "$folder" || exit 1

# compile and run
if ! iverilog -g2012 -s "$top" -o "$folder/$top.vvp" "$bench" "$root/rtl/test_logic.sv" "$root/model/iwads_model.sv"; then
  echo "$top: compile failed" >&2
  exit 1
fi

vvp -n "$folder/$top.vvp" "+params=$root/model/params_tt.txt" > "$folder/$top.log" 2>&1
status=$?
cat "$folder/$top.log"
if [ "$status" -ne 0 ]; then
  echo "$top: vvp exited with $status" >&2
  exit 1
fi

# exactly one figure line and one done line
figures=$(grep -c -E "^$figure = [0-9]+$" "$folder/$top.log")
named=$(grep -c -E "^$figure( |=)" "$folder/$top.log")
if [ "$figures" -ne 1 ] || [ "$named" -ne 1 ]; then
  echo "$top: expected one line '$figure = N', found $named naming it, $figures well formed" >&2
  exit 1
fi
if [ "$(grep -c -x "$top done" "$folder/$top.log")" -ne 1 ]; then
  echo "$top: no '$top done' line, so the bench did not finish" >&2
  exit 1
fi
