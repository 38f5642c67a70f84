#!/usr/bin/env bash
# Runs the behavioural closed loop in Icarus from a preset file given as the second argument.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:?usage: run.sh BUILD_FOLDER [PRESETS]}
presets=${2:-$root/tests/cases/loop/behavioural_presets.txt}
mkdir -p "$out"
iverilog -g2012 -o "$out/loop_tb.vvp" "$root/benches/behavioural/loop_tb.sv" \
  "$root/circuits/behavioural/ring_behav.sv" "$root/circuits/behavioural/divider_behav.sv" \
  "$root/circuits/behavioural/tic_behav.sv" "$root/benches/loop/loop_logic.sv" "$root/benches/loop/first_tracker.sv" \
  "$root/rtl/therm.sv" "$root/rtl/tic_ctrl.sv"
cp "$presets" "$out/presets.txt"
(cd "$out" && vvp -n loop_tb.vvp) | tee "$out/loop_tb.log"
grep -q "^locked = 1" "$out/loop_tb.log"
