# DCDL layout

`layout/dcdl.py` draws `dcdl` as two strips mirrored about a vdd rail: the line below it and
the fixed path above it. Every device and signal wire of the fixed path is the line's
reflected in that rail, except where the schematic differs (the switched caps, the offset
cells and the code wiring), so the two paths see the same wires, vias and neighbours. The
cell is 307.0 um by 18.9 um (5802 um²). It is run as `python3 layout/dcdl.py
build/gds/dcdl.gds` from the project root.

Going out from the axis, each strip holds the pMOS row in the shared NWell, a gate row, the
nMOS row, a vss rail on a substrate tie, the tap rows with their switches, and (on the line
only) the cap row in its own NWell with a vdd rail on a well tie. The ten inverters of a path
stand in five pairs, each pair at the end of a tap row: a sense inverter on the tap to its
left and the next drive inverter on the tap to its right, joined on Metal1 in the gate row.
The tap rows run on Metal2 straight over the switch drains, from the drive output to the sense
input. The drive pMOS (3.7 um) is drawn as two fingers of 1.85 um around one drain, which LVS
merges back into one device and which halves its drain area on the tap.

A switched cell is a 1.2 um column: the switch 0.3/0.13 with its drain under the tap row, its
gate pad just below, and the pMOS capacitor 0.3/0.6 under it in the cap row. Every column is
drawn the same. Fine cells keep their own node, and the columns of a coarse bit have their
nodes joined on Metal1 and their gates joined on a Metal3 code line. Tap1 holds fine0 to
fine30, bit 0 and bit 1, tap2 bit 2, tap3 the low half of bit 3 and tap4 its high half, and
taps 2 to 4 end in their 15 offset cells. The fixed path has a held-off switch in every column
where the line has a switch, at the same place on its tap row, with gate and source tied to a
substrate tie row where the line has its caps.

Code inputs leave the bottom edge (fine codes on Metal2, one per column, coarse codes on
Metal3). `in`, `out`, `fix_in` and `fix_out` leave the top edge on Metal3. The line's own port
wires cross the fixed strip to get there, so `fix_in` and `fix_out` fold down past the axis to
a depth that gives both wires of a pair the same capacitance, with a vss shield between them.
vdd is the axis rail on Metal1 with a Metal3 rail over it, stacked every ten columns, and
Metal2 straps in every pair take it to the cap rail. vss is a Metal1 rail in each strip, and
the two are joined only at the ends of the block, so the level above should strap vss from
Metal4 along it.

## Extracted capacitance

Wiring capacitance from `signoff extract signoff/tic.toml dcdl` (Magic, capacitance only),
summed over every coupling of the net. The schematic carried 12 fF on each tap before.

| net | line | fixed path |
|---|---|---|
| tap1 | 16.79 fF | 16.81 fF |
| tap2 | 20.42 fF | 13.61 fF |
| tap3 | 20.25 fF | 13.37 fF |
| tap4 | 20.42 fF | 13.61 fF |
| line0 to line3, fixed0 to fixed3 | 1.03 to 1.04 fF | 1.03 to 1.04 fF |
| line4, fixed4 | 0.89 fF | 0.89 fF |
| in, fix_in | 2.53 fF | 2.54 fF |
| out, fix_out | 3.01 fF | 3.01 fF |
| one fine cell node (cell0 to cell30) | 0.68 to 0.69 fF | |
| one coarse cell (cell_bit0 to cell_bit3_high, per column) | 0.70 fF | |

- Without the offset cells, the taps of the two paths agree within 0.02 fF. Taps 2 to 4 carry
  6.8 fF more on the line, all of it the wiring of the 15 offset cells (0.45 fF a cell, nearly
  all to vdd in the cap row). The offset comes out roughly a fifth larger than in the
  schematic. The DCDL bench on the extracted netlist gives a lowest D - F of 140.7 ps at tt
  and 192.1 ps at slow, against 127.5 and 171.4 ps on the schematic (drawn comparator note).
- Each cell node carries 0.68 fF of wiring, 0.36 to 0.39 fF of it to vdd in the cap row. A
  lone `sg13_lv_pmos` 0.3/0.6 with source, drain and bulk on 1.2 V measures 2.19 fF at 0 V on
  the gate and 0.64 fF at 1.2 V (one-device ngspice deck, tt, AC at 1 MHz). The wiring is
  therefore a third of an inverted cell and more near vdd, and the fine step will grow. The
  largest step is 2.64 / 3.74 / 1.91 ps at tt / slow / fast on the extracted netlist, against
  2.41 / 3.20 / 1.82 ps on the schematic (drawn comparator note). Fine and coarse cells carry the same
  wiring within 3%, so the coarse-to-fine ratio holds.
- The mutual capacitance is 0.04 fF between `in` and `fix_in` and 0.06 fF between `out` and
  `fix_out`.

## Problems met

- **Contacts too close to the gate (Cnt.f, 1218 markers).** We first centred each contact in
  its 0.34 um source or drain, which leaves 0.09 um to the gate. Fix: contacts sit 0.07 um
  from the outer edge of the diffusion, as in the kit's PCell, which leaves the 0.11 um that
  Cnt.f asks. The second source of the two-finger drive pMOS met the same rule later and got
  the same fix.
- **Ideal capacitors in the schematic.** LVS refused `cwtap1..4` and `cwfixed_tap1..4`.
  Fix: they are removed from `circuits/dcdl.sp`, since the extraction now gives the wiring.
- **Fixed taps lighter than the line's.** The first extraction gave 14.9 fF on fixed_tap1
  against 16.9 fF on tap1. The difference was the line's code vias and Metal2 code wires
  just below each tap row. Fix: every held-off switch gets the same via and a 1.4 um Metal2
  stub on vss, which brought the two within 0.1 fF (0.02 fF in the final layout).
- **Port wires of different length.** The line's `in` and `out` cross the fixed strip, and
  the first draft gave 2.03 and 2.30 fF against 1.31 and 1.25 fF on `fix_in` and `fix_out`,
  with 0.4 to 0.6 fF between the wires of a pair. Fix: the fixed wires fold down past the
  axis, a vss shield runs between the wires of each pair, the fold depth was trimmed on the
  extraction, and the output wires run on Metal1 under the fold instead of Metal2.
- **Stage wires unequal.** The vdd strap of each pair crossed the line's stage wire but
  nothing crossed the fixed one (0.91 against 0.84 fF). Fix: the fixed path's vss strap
  starts at the axis and crosses its stage wire in the same place.
- **Metal3 vss rails loaded the taps.** Metal3 over both vss rails added 2.0 fF to every tap.
  Fix: only the vdd rail on the axis has Metal3.
- **Capacitor strap moved off the gate.** We tried taking vdd to the capacitor's top
  contact around its left side instead of over the gate. The cell node rose to 0.71 fF on a
  fine cell and 0.77 fF on a coarse one, so the strap stays over the gate.

## Kit LVS deck

The kit's KLayout LVS (`run_lvs.py`, as in `make lvs-klayout`) reads no circuit from
`circuits/dcdl.sp` as written, with its devices as `x` lines and comments after `;`, and so
reports that the netlists don't match. Given a copy with those lines turned into `M` lines
and the comments cut, it reports that the netlists match, and `make lvs-klayout` now gives it
that copy (drawn comparator note).
