#!/bin/sh
# Reset test of rinft_ctrl in Icarus, printing unknown_outputs.
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/reset}
mkdir -p "$work"

iverilog -g2012 -s reset_tb -o "$work/reset_tb.vvp" "$root/benches/reset/reset_tb.sv" \
  "$root/rtl/therm.sv" "$root/rtl/tic_ctrl.sv" "$root/rtl/tracker.sv" "$root/rtl/lock_det.sv" \
  "$root/rtl/freq_cmp.sv" "$root/rtl/band_search.sv" "$root/rtl/ref_watch.sv" "$root/rtl/regs.sv" \
  "$root/rtl/sequencer.sv" "$root/rtl/rinft_ctrl.sv" > "$work/build.log" 2>&1 || {
  cat "$work/build.log" >&2
  echo "reset: build failed" >&2
  exit 1
}

vvp -n "$work/reset_tb.vvp" > "$work/reset_tb.log" 2>&1 || {
  cat "$work/reset_tb.log" >&2
  echo "reset: simulation failed" >&2
  exit 1
}

# The figure must be there exactly once
if [ "$(grep -c '^unknown_outputs = [0-9][0-9]*$' "$work/reset_tb.log")" -ne 1 ]; then
  cat "$work/reset_tb.log" >&2
  echo "reset: no unknown_outputs line" >&2
  exit 1
fi
grep '^unknown_outputs = ' "$work/reset_tb.log"
