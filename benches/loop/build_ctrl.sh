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
iverilog -g2012 -s loop_ctrl -o "$build/loop_ctrl.vvp" \
  "$root/benches/loop/loop_ctrl.sv" "$root"/rtl/*.sv

# DECK FRAGMENT
# ngspice lowercases the path in sim_args, so the deck names the compiled
# logic relative to its working folder, which must hold a copy of it.
# Clock insertion (adc_bridge) and clock-to-output (d_cosim delay) of 0.2 ns
# each put the outputs about 0.43 ns after clk_ctl. The output nets carry the
# names of the top level's ports, so the bridges drive the blocks' own CMOS
# inputs. A single dac_bridge with all the bits crashes ngspice 45, so the
# bridges take eight bits each.

# Names of out[245] down to out[0], the order in which d_cosim lists them
names() {
  printf "%s\n" abort finish dither state3 state2 state1 state0 gear1 gear0 locked en s2 s1 s0 m \
    band2 band1 band0 load inject arm
  k=30;  while [ $k -ge 0 ]; do echo df$k;  k=$((k - 1)); done
  k=3;   while [ $k -ge 0 ]; do echo dc$k;  k=$((k - 1)); done
  k=62;  while [ $k -ge 0 ]; do echo fin$k; k=$((k - 1)); done
  k=126; while [ $k -ge 0 ]; do echo med$k; k=$((k - 1)); done
}

wrap() {
  awk -v prefix="$1" '{ line = line " " prefix $1; if (++n % 8 == 0) { print "+" line; line = "" } }
                      END { if (line != "") print "+" line }'
}

{
  echo ".model loop_ctrl_cosim d_cosim simulation=\"ivlng\" sim_args=[\"loop_ctrl.vvp\"] delay=0.2n"
  echo ".model loop_ctrl_clock adc_bridge in_low=0.6 in_high=0.6 rise_delay=0.2n fall_delay=0.2n"
  echo ".model loop_ctrl_input adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p"
  echo ".model loop_ctrl_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p"
  echo "aloop_ctrl_clock [clk_ctl] [lc_clk_ctl] loop_ctrl_clock"
  echo "aloop_ctrl_input [rst_n early div_half] [lc_rst_n lc_early lc_div_half] loop_ctrl_input"
  echo "aloop_ctrl [lc_rst_n lc_early lc_div_half lc_clk_ctl] ["
  names | wrap lc_
  echo "+ ] loop_ctrl_cosim"
  names | awk '{ d = d " lc_" $1; a = a " " $1 }
               NR % 8 == 0 { printf "aloop_ctrl_output%d [%s ] [%s ] loop_ctrl_output\n", NR / 8, d, a; d = ""; a = "" }
               END { if (NR % 8 != 0) printf "aloop_ctrl_output%d [%s ] [%s ] loop_ctrl_output\n", NR / 8 + 1, d, a }'
} > "$build/loop_ctrl.inc"
