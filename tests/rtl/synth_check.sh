#!/bin/sh
# Synthesis check of rinft_ctrl in Yosys, with its cell count on sg13g2_stdcell.
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap "rm -rf $work" EXIT

liberty=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if [ ! -f "$liberty" ]; then
  echo "synth_check: no liberty file $liberty" >&2
  exit 1
fi

# Generic synthesis must leave no latch and pass the netlist checks; then the
# flops and gates are mapped to the kit's typical library for a cell count.
if ! yosys -q -l "$work/yosys.log" -p "
    read_liberty -lib $liberty;
    read_slang $root/rtl/*.sv --top rinft_ctrl;
    synth -top rinft_ctrl;
    check -assert;
    select -assert-none t:\$_DLATCH* t:\$dlatch* t:\$_SR_* t:\$sr t:\$adlatch;
    tee -q -o $work/generic.txt stat;
    dfflibmap -liberty $liberty;
    abc -liberty $liberty;
    opt_clean;
    check -assert;
    tee -q -o $work/mapped.txt stat -liberty $liberty" > /dev/null 2>&1; then
  grep -i -E 'error|warning|assert' "$work/yosys.log" >&2 || tail -20 "$work/yosys.log" >&2
  echo "synth_check: failed" >&2
  exit 1
fi

generic=$(awk '$NF == "cells" { print $1; exit }' "$work/generic.txt")
mapped=$(awk '$NF == "cells" { print $1; exit }' "$work/mapped.txt")
area=$(awk '/Chip area/ { print $NF; exit }' "$work/mapped.txt")
if [ -z "$generic" ] || [ -z "$mapped" ]; then
  echo "synth_check: no cell count in the statistics" >&2
  exit 1
fi
echo "generic_cells = $generic"
echo "sg13g2_cells = $mapped"
echo "sg13g2_area_um2 = ${area:-unknown}"
grep -E '^ +[0-9]+ .*sg13g2_' "$work/mapped.txt" || true
