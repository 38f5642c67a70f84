# Ring oscillator

Figures in this note come from the `ring` bench on the schematic netlists, run while the ring
was designed, outside CI; the row figures of the CI run are in the README's table.

The ring is four differential npn13G2 CML stages on `vcc`: three `ring_stage` cells and the
`ring_mux` last. Stage 1 takes the multiplexer output crossed, which is the one inversion of
the ring. Each of the eight ring nodes carries a `cap_bank` and an estimated 5 fF of wire. The
level netlist `circuits/ring.sp` holds nothing else.

## Stage

Each stage has an input pair and a cross-coupled pair on its own outputs, sharing two 200 ohm
`rppd` loads. The tuning currents `idp` and `icc` enter the stage's own diode nMOS and are
mirrored ten times to the two tails, so the tail total stays at 1.5 mA and the swing at 300 mV
whatever the code. More `icc` gives the cross-coupled pair more of the current and lengthens
the period.

- The cross-coupled pair has 250 ohm of emitter degeneration on each side. Without it the period
  grows by a factor of 2.4 over the DAC range and most of that in the top codes, which would
  put the fine step over its limit. With it the period grows by about 1.6 times and nearly
  linearly in `icc`.
- A diode-connected npn under each pair drops the tail node one VBE, as the select pair does
  in the multiplexer, so every tail nMOS drain stays under 1.32 V. A first version crossed the
  cascode bases onto the other pair's emitter node to avoid a bias line. The two cascodes then
  form a loop that oscillates near 37 GHz on the tail nodes, and the transient stops with a
  time step too small.
- The taps are emitter followers at 150 uA from `ibias`. A 5 kohm `rppd` between each follower
  and its nMOS sink drops 0.75 V, so the sink stays under 1.32 V at 2.625 V and 125 C.

The multiplexer has the ring pair and the reference pair on the loads, with the select pair
below them (`sel_p` high passes the reference). Its tail nMOS sits about two VBE below `vcc`,
as in the other stages.

| cell | npn | rppd | nMOS | cap_cmim | total |
|---|---|---|---|---|---|
| `ring_stage` | 8 | 6 | 7 | 0 | 21 |
| `ring_mux` | 11 | 6 | 7 | 0 | 24 |
| `cap_bank` | 0 | 0 | 3 | 4 | 7 |

## Band plan

Each `cap_bank` has a fixed 130 fF `cap_cmim` and three switched caps of 11, 22 and 44 fF, each
switched to `vss` by an nMOS whose gate is its band input. The bank code is binary
(`band2..band0`), so the bands are equal steps in period, about 11 ps at the typical corner.
The medium DAC spans about 60% of the period in every band, so adjacent bands overlap by more
than 50%.

Results of the `ring` bench (medium and fine codes through the real `bias`, `dac_medium` and
`dac_fine`):

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| `fmax_ghz` (band 0, codes 0) | 4.72 | 3.78 | 5.94 | at least 3.6 |
| `fmin_ghz` (band 7, codes at full scale) | 2.10 | 1.74 | 2.57 | at most 2.8 |
| `overlap_pct` | 54.8 | 51.1 | 59.3 | at least 3 |
| `fine_step_ps` | 0.054 | 0.064 | 0.045 | at most 0.11 |
| `fine_span_medium` | 2.16 | 2.19 | 2.14 | at least 2 |
| `vce_max_v` | 1.20 | 1.20 | 1.19 | below 1.6 |
| `mos_max_v` (tail and tap sinks) | 0.86 | 0.86 | 1.04 | below 1.32 |
| `power_mw` (ring and taps, from `vcc`) | 19.7 | 20.7 | 19.8 | |

The bench runs six single transients for the fine figures and two transients in which the band
steps from 0 to 7, one at each end of the DAC range. It takes 7 to 12 minutes a corner. The fine
step is the slope over the whole fine range in band 7 at medium 125, where the period
is most sensitive. The fine span is the smaller of the values in band 3 at medium 60 and in
band 7 at medium 125, each measured against two medium steps so that the curvature of the
period cancels.

Band edges in GHz, at medium 0 and fine 0 (fast end) and at medium 127 and fine 63 (slow end):

| band | tt | slow | fast |
|---|---|---|---|
| 0 | 4.72 to 2.90 | 3.78 to 2.38 | 5.94 to 3.54 |
| 1 | 4.49 to 2.75 | 3.60 to 2.27 | 5.64 to 3.36 |
| 2 | 4.28 to 2.62 | 3.45 to 2.16 | 5.39 to 3.20 |
| 3 | 4.10 to 2.50 | 3.30 to 2.06 | 5.15 to 3.05 |
| 4 | 3.93 to 2.39 | 3.16 to 1.97 | 4.94 to 2.92 |
| 5 | 3.77 to 2.29 | 3.04 to 1.89 | 4.74 to 2.79 |
| 6 | 3.62 to 2.19 | 2.92 to 1.81 | 4.56 to 2.68 |
| 7 | 3.48 to 2.10 | 2.81 to 1.74 | 4.38 to 2.57 |

Crossings of the corners, run once outside CI (same bench, same figures):

| crossing | fmax | fmin | overlap | fine step | fine span | VCE | tail nMOS |
|---|---|---|---|---|---|---|---|
| ss, wcs, 2.375 V, -40 C | 3.92 | 1.78 | 51.1 | 0.057 | 2.05 | 1.19 | 0.87 |
| ff, bcs, 2.375 V, 125 C | 5.64 | 2.56 | 55.2 | 0.046 | 2.23 | 1.20 | 0.88 |
| ff, bcs, 2.625 V, 125 C | 5.67 | 2.52 | 57.2 | 0.049 | 2.24 | 1.20 | 1.11 |
| ss MOS, wcs npn, bcs rppd and cap_cmim, 2.5 V, 27 C | 5.25 | 2.52 | 47.9 | 0.038 | 2.13 | 1.20 | 0.88 |
| ff MOS, bcs npn, wcs rppd and cap_cmim, 2.5 V, 27 C | 4.26 | 1.77 | 61.9 | 0.075 | 2.19 | 1.20 | 0.85 |

Frequencies are in GHz, overlap in %, the fine step in ps, the fine span in medium steps and
voltages in V. The fine span comes closest to its limit at the slow and cold crossing, where it
is set by the ratio of the two DACs.

## Tuning near 3.2 GHz

At the typical corner 3.2 GHz lies in band 3 near medium 60 (311.3 ps at fine 0). There one
medium step is 1.09 ps and one fine step 0.038 ps.

Period against medium code in band 3 at fine 32, typical corner:

| medium code | 0 | 16 | 32 | 48 | 64 | 80 | 96 | 112 | 127 |
|---|---|---|---|---|---|---|---|---|---|
| period (ps) | 244.3 | 261.8 | 279.5 | 298.0 | 317.3 | 337.4 | 358.2 | 379.4 | 399.2 |

The medium step grows from 1.09 ps at the bottom of the range to 1.32 ps at the top.

## Hazards

- An open bank switch leaves the bottom plate of its cap floating near `vss`. If `vcc` ramps
  while a switch is open, the plate follows the node up and the open switch can see more than
  1.32 V. The band inputs must therefore be held high while `vcc` ramps.
- In a testbench, an `.ic` on ring nodes makes the transient operating point fail once the real
  bias and DACs are in. The `ring` bench instead lets the select input pass the static
  reference for the first 50 ps, which starts the ring from a defined state.
- The npn self-heating settles with a time constant near 5 ns, so a period measured within
  the first 10 ns drifts by about 0.05 ps. Differences are always taken between runs with the
  same start.
- The tail currents follow the PTAT bias, so the swing follows temperature. At ss, 2.375 V and
  -40 C the ring draws 5.1 mA from `vcc` and swings about 200 mV, against 7.7 mA and 290 mV
  at the typical corner. Every tail nMOS drain still keeps more than 0.41 V there.
- The tap followers run at 150 uA. In the bench the multiplexer tap drives three clock pairs of
  0.5 mA and the other taps one each. Over the medium range in band 3 the 20 to 80% fall time
  is 53 to 83 ps at the multiplexer tap and 49 to 78 ps at a tap with one pair, so each added
  pair costs about 2 ps.
