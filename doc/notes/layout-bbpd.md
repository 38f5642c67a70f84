# Bang-bang detector layout

The detector is drawn by `layout/bbpd.py` as one flat cell, 27.7 um wide and 13.85 um
high (384 um²). It has two rows of devices with a routing channel between them. The nMOS
row sits on the vss rail at the bottom and the pMOS row hangs from the vdd rail at the
top. Every contact, gate and vertical wire lies on a column grid of 0.39 um. Gates are
contacted on the channel side, and sources and drains reach the channel on Metal1 stubs
the width of a Via1. In the channel, each net runs on a horizontal Metal2 track (pitch
0.48 um, 15 tracks) and drops onto it with one Via1 per stub. A net found at the same
column in both rows is one straight Metal1 wire across the channel. The vss rail (1.05 um)
and the vdd rail (1.2 um) are Metal1 over continuous tap strips (ptap under vss, ntap
under vdd, contacts every 0.4 um). Every device lies within 1.6 um of its tap strip,
except the bridge, which is 12 um from the ptap strip (LU.b allows 20 um).

The sense amplifier and the decision latch are mirror images about the cell's axis, which
lies 19.0 um from the left edge. The tail transistor is drawn as two 1 um fingers, one per
half, with their vss sources toward the axis. LVS merges them back into the schematic's
2 um device. Outward from the tail come the input transistor, the latch nMOS, then the
hit inverter, write and keeper nMOS. The pMOS row holds the reset pair, the latch pMOS,
the hit pMOS and the weak keeper in the same order. The hit inverters and the write nMOS
leave one empty column between gate and drain, so that their input and output wires are
0.57 um apart. The data inverter sits on the axis, its gate on column 0 and its output on
column 1, five columns from the input_bar gate. The bridge transistor needs vdd on its
gate, so it is placed above the vdd rail on the axis. Its two ends run on Metal2 over the
rail onto the drain_b and drain_bar columns, so no drain wire enters the channel. The
flop, with its decision input next to the latch, and the hold clock fill the left end.

We kept the channel symmetric as well:

- Each sense node has one pair of tracks next to the nMOS row and one next to the pMOS
  row, joined by the latch drain column. No gate driven by a sense node crosses the
  channel.
- The two latch pairs (sense_n/sense_p twice, decision/decision_bar once) swap tracks on
  the axis. One net rises on Metal2 at column -2 and its partner falls on Metal3 from
  column -4 to column 2. Every stub of one node then lands on the same track as its mirror
  image. The two tracks of a pair lie one track apart.
- b and b_bar share one track, b on the left half and b_bar on the right, so the two input
  gates have stubs of equal length. b reaches that track through a jog on column -1.
- hit_b and hit_bar share one track as mirror images. The a track runs on 2.1 um past its
  last gate so that sense_n and sense_p lie beside equal lengths of it, and one empty
  track separates it from the upper sense tracks.

The ports a and b enter at the right edge on Metal2 (a on track 10, b on track 8), both
starting at the same x. They run parallel for 8.7 um to the axis. From there a continues
6.8 um to the left reset gates and the end of its track, while b climbs one track on
column -1 and runs 2.0 um to the input_b gate. ref, clk_ctl and early are labelled on
their straight Metal1 columns in the channel, and vdd and vss on the rails at the left end.

## Asymmetry left

- The data path is asymmetric by design. b reaches input_b directly, b_bar reaches
  input_bar through the inverter. b also carries the port wire and the inverter input
  (7.5 fF), b_bar the inverter output (6.0 fF). b and b_bar couple by 2.3 fF, mostly along
  the inverter's two straight columns, which adds Miller load to the inverter output.
- a couples to b by 1.08 fF and to b_bar by 0.74 fF, because b's port track runs two
  tracks below a across the bar half only.
- decision continues to the flop on the left only, so it carries 1.8 fF more than
  decision_bar, and sense_p couples to decision_bar 0.06 fF more than sense_n to decision.
- Mirrored nets otherwise agree within 0.03 fF (sense nodes 7.36 and 7.40 fF, drains 3.65
  and 3.67 fF, hit nodes 2.36 and 2.38 fF). The tail gate sees a on the right finger
  3.1 um of Metal2 earlier than on the left one.

## Extracted wiring capacitance

From `signoff extract signoff/tic.toml bbpd` on the final layout (Magic, capacitance
only). Total is the sum of every wiring capacitance on the net, including that to the
rails and the substrate.

| Net | Total (fF) | To vdd and vss (fF) | Largest couplings (fF) |
|---|---|---|---|
| sense_n | 7.36 | 1.79 | sense_p 1.90, a 1.21 |
| sense_p | 7.40 | 1.78 | sense_n 1.90, a 1.18 |
| drain_b | 3.65 | 0.70 | b 1.13, a 0.80 |
| drain_bar | 3.67 | 0.70 | b_bar 1.13, a 0.79 |
| hit_b | 2.36 | 0.67 | sense_n 1.00, decision 0.50 |
| hit_bar | 2.38 | 0.67 | sense_p 1.00, decision_bar 0.50 |
| tail | 5.57 | 0.38 | a 1.87, b 1.46 |
| a | 9.72 | 1.70 | tail 1.87, sense_n 1.21 |
| b | 7.47 | 0.85 | b_bar 2.31, tail 1.46 |
| b_bar | 5.99 | 0.67 | b 2.31, drain_bar 1.13 |
| decision | 9.76 | 1.98 | decision_bar 4.91, tail 0.54 |
| decision_bar | 7.95 | 1.45 | decision 4.91, hit_bar 0.50 |
| hold | 9.60 | 1.37 | clk_ctl 2.03, flop_y 2.02 |
| flop_x | 3.45 | 0.76 | hold 1.57, decision 0.52 |
| flop_y | 5.16 | 0.94 | hold 2.02, flop_q 1.70 |
| flop_q | 5.81 | 0.97 | early 2.03, flop_y 1.70 |
| early | 2.65 | 0.62 | flop_q 2.03 |
| ref | 2.03 | 0.49 | hold 1.20, clk_ctl 0.24 |
| clk_ctl | 2.82 | 0.39 | hold 2.03, ref 0.24 |

## Detector bench on the extracted netlist

The drawn-decision row was run with `signoff sim signoff/tic.toml bbpd --corner C`, once
on this layout and once with `--schematic`. The flip points are the input skews (t(a) -
t(b) at the pins) at which the decision turns after a held 0 and after a held 1.

| Corner | Netlist | Flip after held 0 (ps) | Flip after held 1 (ps) | Wrong decisions |
|---|---|---|---|---|
| tt | schematic | -23.23 | -23.19 | 0 |
| tt | layout | -39.95 | -39.23 | 0 |
| slow | schematic | -32.53 | -32.49 | 0 |
| slow | layout | -55.64 | -53.60 | 0 |
| fast | layout | -29.32 | -29.67 | 0 |

The wiring moves the switching point by 16 ps at tt and 22 ps at slow, mostly through the
sense-node wiring. At slow the decision still depends on the held state by 2.0 ps, so the
row passes there with little margin.

## Failures met

- DRC, first run: NW.e, the ntap strip ended 0.2 um from the NWell edge (0.24 um needed).
  We pulled the strip in by 0.1 um at both ends.
- DRC, first run: pSD.c, pSD enclosed the rightmost pMOS by 0.14 um (0.18 um needed). The
  pMOS implant now reaches 0.1 um from the cell edge.
- DRC, first run: M1.d, the Metal1 pads on the bridge contacts were 0.061 um² (0.09 um²
  needed). We lengthened them to 0.45 um.
- Extraction: with a and b on neighbouring tracks over 12 um they coupled by 2.27 fF. They
  now run two tracks apart (1.08 fF).
- Extraction: drain_b and drain_bar differed by 0.44 fF. The bridge came down through the
  channel beside the inverter output on the bar side only, and b and b_bar ended on
  different tracks. We took the bridge over the rail onto the drain columns and put b and
  b_bar on one track.
- Extraction: with each sense node on one track across the cell, the stubs of one node
  were longer on one half than on the other (drain_b to sense_p 0.81 fF against drain_bar
  to sense_n 0.59 fF). The track swap on the axis made every such pair agree.
- Bench: the first symmetric layout (sense nodes 14.0 fF, hit to sense 2.9 fF) missed the
  drawn-decision row at tt with 6 wrong decisions. The decision depended on the held
  state by 15 ps and the switching point moved from -23 to -60 ps. Runs of the extracted
  netlist with groups of capacitors removed showed the cause. Without the hit-to-sense
  capacitance the dependence fell to 2.6 ps, and without any wiring it vanished (0.04 ps).
  On a later layout, removing only the sense-node wiring did the same. Waveforms at the
  slow corner showed why: near the switching point the loaded sense amplifier took 0.5 to
  1 ns to resolve, or did not resolve before a fell, so the latch kept its old state.
  We spread the hit and write devices, gave each sense node a track pair next to each row,
  and moved the latch gates off the channel. The sense nodes fell to 7.9 fF and the hit
  coupling to 1.0 fF.
- Bench: a on the track next to the upper sense tracks added 1.86 fF to each sense node.
  One empty track between them brought this to 1.21 fF, the sense nodes to 7.4 fF and the
  held-state dependence at slow from 2.3 to 2.0 ps.
- Bench: grounded Metal1 guards between the hit inputs and outputs cut the hit coupling to
  0.28 fF but added 1.7 fF to the sense nodes to ground. The dependence on the held state
  grew from 3.4 to 5.7 ps, so we removed them.
- Bench: spreading the keepers too cut decision to 6.7 fF but raised the dependence on the
  held state at slow to 7.2 ps (4 wrong decisions). A run with the decision wiring scaled
  by 0.6 showed the same trend. We think a lighter decision node flips sooner, while the
  sense amplifier is still near balance, and kicks it back through the hit and write
  devices. We kept the keepers compact.
