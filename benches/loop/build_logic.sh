#!/bin/sh
set -eu

if [ $# -ne 1 ]; then
  echo "usage: $0 BUILD_FOLDER" >&2
  exit 2
fi

root=$(cd "$(dirname "$0")/../.." && pwd)
build=$(realpath -m "$1")
case "$build/" in
  "$root"/build/*) ;;
  "$root"/*) echo "$0: build folder must lie outside the source tree or under build/" >&2; exit 2 ;;
esac
mkdir -p "$build"

# COMPILE
# The wrapper goes first because its timescale then covers the RTL files,
# which carry none.
iverilog -g2012 -s loop_logic -o "$build/loop_logic.vvp" \
  "$root/benches/loop/loop_logic.sv" \
  "$root/rtl/therm.sv" \
  "$root/rtl/tic_ctrl.sv" \
  "$root/benches/loop/first_tracker.sv"

# DECK FRAGMENT
# Clock insertion (adc_bridge) and clock-to-output (d_cosim delay) of 0.2 ns
# each put the outputs about 0.43 ns after clk_ctl. A single dac_bridge with
# all 240 bits crashes ngspice 45, so the bridges take eight bits each.

# Names of out[239] down to out[0], the order in which d_cosim lists them
names() {
  printf "%s\n" done searching gear1 gear0 en s2 s1 s0 m band2 band1 band0 load inject arm_t1
  k=30; while [ $k -ge 0 ]; do echo dcdl_fine$k; k=$((k - 1)); done
  k=3;  while [ $k -ge 0 ]; do echo coarse$k; k=$((k - 1)); done
  k=62; while [ $k -ge 0 ]; do echo fine_therm$k; k=$((k - 1)); done
  k=126; while [ $k -ge 0 ]; do echo medium_therm$k; k=$((k - 1)); done
}

wrap() {
  awk -v prefix="$1" '{ line = line " " prefix $1; if (++n % 8 == 0) { print "+" line; line = "" } }
                      END { if (line != "") print "+" line }'
}

{
  echo ".model loop_logic_cosim d_cosim simulation=\"ivlng\" sim_args=[\"$build/loop_logic.vvp\"] delay=0.2n"
  echo ".model loop_logic_clock adc_bridge in_low=0.6 in_high=0.6 rise_delay=0.2n fall_delay=0.2n"
  echo ".model loop_logic_input adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p"
  echo ".model loop_logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p"
  echo "aloop_logic_clock [clk_ctl] [ld_clk] loop_logic_clock"
  echo "aloop_logic_input [rst_n early] [ld_rst_n ld_early] loop_logic_input"
  echo "aloop_logic [ld_rst_n ld_early ld_clk] ["
  names | wrap ld_
  echo "+ ] loop_logic_cosim"
  names | awk '{ d = d " ld_" $1; a = a " " $1 }
               NR % 8 == 0 { printf "aloop_logic_output%d [%s ] [%s ] loop_logic_output\n", NR / 8, d, a; d = ""; a = "" }'
} > "$build/loop_logic.inc"
