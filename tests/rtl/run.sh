#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

first_loop="$root/rtl/therm.sv $root/rtl/tic_ctrl.sv $root/benches/loop/first_tracker.sv"
passed=0
failed=0

pass() { echo "PASS $1"; passed=$((passed + 1)); }
fail() { echo "FAIL $1"; failed=$((failed + 1)); }

# Count the PASS and FAIL lines of one bench run. A bench that stops
# without its closing line counts as one more failure.
count() {
  local name=$1 log=$2 status=$3
  grep -E '^(PASS|FAIL) |^  ' "$log" | sed "s/^\(PASS\|FAIL\) /\1 $name./"
  passed=$((passed + $(grep -c '^PASS ' "$log")))
  failed=$((failed + $(grep -c '^FAIL ' "$log")))
  if [ "$status" -ne 0 ] || ! grep -q "^$name: [0-9]* passed, [0-9]* failed" "$log"; then
    fail "$name: bench did not finish (exit $status)"
    sed -n '1,20p' "$log"
  fi
}

compile() {
  local name=$1; shift
  if ! iverilog -g2012 -I "$root/tests/rtl" -o "$work/$name.vvp" "$@" > "$work/$name.build" 2>&1; then
    cat "$work/$name.build"
    fail "$name: compile"
    return 1
  fi
}

presets() {
  mkdir -p "$1"
  printf 'band %s\nmedium %s\nfine %s\nm %s\ns %s\nwait_inject %s\nwait_search %s\nwait_track %s\n' \
    "$2" "$3" "$4" "$5" "$6" "$7" "$8" "$9" > "$1/presets.txt"
}

# UNIT BENCHES
# Each bench with the modules it needs
benches=(
  "tic_ctrl_tb:therm tic_ctrl"
  "tracker_tb:therm tracker"
  "lock_det_tb:lock_det"
  "freq_cmp_tb:freq_cmp"
  "band_search_tb:band_search freq_cmp"
  "ref_watch_tb:ref_watch"
  "regs_tb:regs"
  "rinft_ctrl_tb:therm tic_ctrl tracker lock_det freq_cmp band_search ref_watch regs sequencer rinft_ctrl"
)
for entry in "${benches[@]}"; do
  name=${entry%%:*}
  files=()
  for module in ${entry#*:}; do files+=("$root/rtl/$module.sv"); done
  if compile "$name" "$root/tests/rtl/$name.sv" "${files[@]}"; then
    vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1
    count "$name" "$work/$name.log" $?
  fi
done

# LOOP LOGIC WRAPPER
# The testbench takes the preset values again as plusargs to check what the wrapper read.
if compile loop_logic_tb "$root/tests/rtl/loop_logic_tb.sv" "$root/benches/loop/loop_logic.sv" $first_loop; then
  index=0
  for setting in "5 64 32 1 2 3 0 2" "2 10 60 0 4 0 4 0"; do
    set -- $setting
    index=$((index + 1))
    folder="$work/loop$index"
    presets "$folder" "$@"
    (cd "$folder" && vvp -n "$work/loop_logic_tb.vvp" +band=$1 +medium=$2 +fine=$3 +m=$4 +s=$5 \
      +wait_inject=$6 +wait_search=$7 +wait_track=$8 > run.log 2>&1)
    status=$?
    sed -i "s/^loop_logic_tb:/loop_logic_tb_$index:/" "$folder/run.log"
    count "loop_logic_tb_$index" "$folder/run.log" $status
  done

  # Bad presets must stop the simulation with a message
  mkdir -p "$work/missing"
  presets "$work/short" 5 64 32 1 2 3 0 2
  sed -i '$d' "$work/short/presets.txt"
  presets "$work/unknown" 5 64 32 1 2 3 0 2
  echo "gain 3" >> "$work/unknown/presets.txt"
  presets "$work/range" 5 128 32 1 2 3 0 2
  for case in missing short unknown range; do
    (cd "$work/$case" && vvp -n "$work/loop_logic_tb.vvp" +band=5 +medium=64 +fine=32 +m=1 +s=2 \
      +wait_inject=3 +wait_search=0 +wait_track=2 > run.log 2>&1)
    status=$?
    if [ $status -ne 0 ] && grep -q '^FATAL: .*loop_logic: ' "$work/$case/run.log"; then
      pass "presets_$case"
    else
      fail "presets_$case: expected a fatal stop, exit $status"
    fi
  done
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
