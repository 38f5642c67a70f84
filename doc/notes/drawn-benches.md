# Benches of the drawn comparator

The configuration `signoff/tic.toml` judges the DCDL and the bang-bang detector each alone,
on its extracted netlist once it is drawn. Two decks do this, `benches/drawn/dcdl.sp` (bench
`dcdl`) and `benches/drawn/bbpd.sp` (bench `bbpd`). signoff runs them on the extracted
netlists; the tables below are schematic runs (`--schematic`) made while the layouts were
drawn, and the drawn comparator note gives the figures on the final layouts. Both keep the tic bench's settings (`reltol=1e-4`,
`rshunt=1e9`, one thread) and its reference and logic clock timing.

## DCDL bench

The line's two inputs get PWL edges of 25 ps through 500 ohm, which stands for the
converter's output pull-up, with a 5 fF wire estimate on each. The fixed path starts 357 ps
after the line, as in the tic bench's delay runs. The code inputs are driven through 1 kohm.
One `bbpd` loads both outputs (`out` on its a input, `fix_out` on its b input), clocked as in
the tic bench, with a flop input on `early`.

Every code gets one transient, and no code is run twice. The highest code runs first, to
4 ns, and its edges bound the later transients (100 ps after the later of them). The figure
of a code is the line's delay less the fixed path's (D - F), taken between the rising
crossings of `out` and `fix_out` at vdd/2.

The step follows the tic bench's definition of `tic.dcdl_step_ps`:

- A fine step is the change of D - F when one more fine bit is set, within one coarse code.
  Fine code n sets fine0 to fine(n-1) (thermometer order), and no step crosses a coarse code.
- The steps taken are the two ends of the fine range at coarse code 15, the heaviest tap load
  (fine 0 to 1 and 30 to 31), and the dither pair of each T0 (280, 312.5 and 357 ps).
- The dither pair is the one that the logic's search (coarse bits from the top at fine 16,
  then fine bits, then single steps) reaches on a monotonic line: the highest coarse code
  whose fine code 16 falls short of T0, and in it the two adjacent fine codes that bracket T0.

The bench finds that pair by walking one code at a time from a code predicted by the end
codes, which takes about 4 transients for each T0 against 11 for the search itself. A first
form of the deck ran the search itself, not kept, and gave the same pairs and
figures at all three corners, for 75 to 95 CPU-s a run.

The line alone has no detector offset, so here the search takes early as D - F short of T0.
In the tic bench the detector flips where D - F is T0 less its offset (about 25 ps at tt), so
its dither pairs lie one coarse code or so lower. The two figures are the largest step over
the same kinds of codes. `range_low_ps` and `range_high_ps` are D - F at the lowest code
(coarse 0, fine 0) and the highest (coarse 15, fine 31).

The run fails and prints no figure when an edge is missing, when a T0 falls outside the
fine range of the coarse code that the search chose, or when 40 transients have not found
every pair.

| corner | step_ps (at most 4) | range_low_ps | range_high_ps | dither pairs (coarse: fine) for 280, 312.5, 357 ps | CPU |
|---|---|---|---|---|---|
| tt | 2.408 | 127.54 | 586.81 | 4: 21/22, 5: 24/25, 7: 21/22 | 42 s |
| slow | 3.195 | 171.43 | 774.21 | 1: 24/25, 2: 25/26, 4: 16/17 | 46 s |
| fast | 1.816 | 94.74 | 442.53 | 8: 17/18, 9: 24/25, 11: 27/28 | 32 s |

These are schematic runs (`signoff sim signoff/tic.toml dcdl --corner CORNER --schematic -j 1
--out /work/runs/layout/benches/dcdl_CORNER`), on the DCDL netlist without its tap wire
estimates, which were taken out for the layout. A run is 16 transients, about 40 ns in all.

## Detector bench

Each input is driven by a CMOS inverter of the DCDL's output sizes (nMOS 1 um, pMOS 2 um),
whose gate is fed by a PWL with 30 ps edges through 1 kohm, and carries a 5 fF wire estimate.
The a pulse starts at 1.45 ns at its source and is 0.9 ns wide. The b pulse moves with the
skew. `ref` and `clk_ctl` are timed as in the tic bench, so hold rises 3.55 to 3.59 ns into
the run, 2 ns after the inputs, and the logic samples `early` at 6.32 ns, where a flop input
loads it.

The skew is t(a) - t(b) at the detector's pins, at vdd/2. `early` is 1 when the DCDL's edge
on a comes first, as the tic bench's searches use it (early adds delay to the line). A skew
above the switching point must therefore give 0, and one below it must give 1.

Each decision is one transient of 6.5 ns. Before it, a pulse pair 100 ps apart leaves the
decision latch holding 0 or 1, so that every decision must overturn a held one, as in
operation.

- The switching point is found for each held value. The flip is bracketed from 20 ps either
  side of zero (widened by 40 ps at a time up to 200 ps) and bisected to 0.04 ps of source
  skew. `switching_point_ps` is the mean of the two, at the pins.
- The b source then moves by 1, 2, 5, 10, 20 and 50 ps either side of that point, once after
  each held value: 24 decisions.
- `wrong_decisions` counts held decisions that are wrong, or unresolved: `early` between 20
  and 80% of vdd at the sample, or neither sense node below vdd/2 before the hold edge.

The run prints no figure when an edge or a measure is missing, when the hold edge comes
within 200 ps of an input edge, when no flip is found within 200 ps, or when a test skew at
the pins lies on the wrong side of the switching point or less than half as far from it as
set.

| corner | switching_point_ps | after a held 0 / 1 | wrong_decisions (at most 0) | CPU |
|---|---|---|---|---|
| tt | -23.21 | -23.23 / -23.19 | 0 of 24 | 57 to 91 s |
| slow | -32.51 | -32.53 / -32.49 | 0 of 24 | 56 s |
| fast | -17.13 | -17.13 / -17.13 | 0 of 24 | 60 s |

These are schematic runs (`signoff sim signoff/tic.toml bbpd --corner CORNER --schematic -j 1
--out /work/runs/layout/benches/bbpd_CORNER`). A run is 48 transients, 312 ns in all.

The detector's kickback moves b's crossing at its pin. A source step of -50 ps gives
-49.27 to -49.79 ps at the pins, +50 ps gives +51.50 to +51.74 ps, and ±1 ps stays within
0.04 ps of the set value. The bench probes the inner nets `hold`, `decision`, `sense_p` and
`sense_n`, which the extracted netlist must keep under those names.

## Trial runs on the unfinished layouts

Both benches also ran once on the extracted netlists of the layouts in progress (without
`--schematic`, with no DRC or LVS of ours), to check that they run there and to price them:

| bench | layouts | figures at tt | CPU | folder |
|---|---|---|---|---|
| dcdl | dcdl.gds of 00:14 UTC, bbpd.gds of 00:38 UTC | step 2.66 ps, range 140.11 to 623.70 ps | 230 s | `dcdl_tt_extracted_trial` |
| bbpd | bbpd.gds of 00:20 UTC | switching point -52.13 ps (-54.97 after a held 0, -49.29 after a held 1), 4 wrong decisions | 87 s | `bbpd_tt_extracted_trial` |
| bbpd | bbpd.gds of 00:38 UTC | switching point -41.05 ps (-41.52 and -40.58), 0 wrong decisions | 79 s | `bbpd_tt_extracted_trial2` |

The folders are under `/work/runs/layout/benches`. The extracted DCDL has each unit cell as
a device of its own, and a transient costs about seven times the schematic's. The search
form of the deck took 569 CPU-s there (an earlier run in the same folder), which is why the
bench now walks to the dither pairs.
In the drawn detector the held decision moves the switching point, by 5.7 ps in the first
layout and 0.94 ps in the second, against 0.04 ps in the schematic. At 0.94 ps the tests at
±1 ps pass by about 0.5 ps.

## Range left in the tic bench

The tic bench now also prints `range_margin_ps`. The line must reach T0 less the detector
offset, from the shortest T0 (280 ps) to the longest (357 ps). The margin is the smaller of
(280 ps - offset - range_low) and (range_high - 357 ps + offset), from the figures that the
bench has already. The offset is `detector_offset_ps`, which the bench measures at the
longest T0.

At tt (`signoff sim signoff/rinft.toml tic --corner tt --samples 0 -j 1 --out
/work/runs/layout/benches/tic_tt`) the margin is 126.84 ps, on the low side. Every other
figure equals that of the unchanged deck on the same netlists (ngspice run by hand on
signoff's deck less the new lines, in `/work/runs/layout/benches/tic_tt_before_now`):

| figure | unchanged deck | with range_margin_ps |
|---|---|---|
| dcdl_step_ps | 2.456 | 2.456 |
| error_ps | 2.34307 | 2.3431 |
| raw_error_ps | 31.2448 | 31.245 |
| decision_delay_ps | 167.643 | 167.64 |
| detector_offset_ps | 25.5878 | 25.588 |
| range_low_ps | 127.567 | 127.57 |
| range_high_ps | 587.016 | 587.02 |
| range_margin_ps | | 126.84 |

A run costs 209 to 225 CPU-s.

## Failures met

- The first DCDL deck saved only the outputs, so the operating point had no `v(vdd)` and
  ngspice stopped with an error. We save `vdd` too.
- The first detector deck bisected the switching point from the solved operating point,
  where the decision latch sits at its metastable point, but tested after a held decision.
  The first decision after the operating point flips at -24.99 ps at tt, 1.8 ps below the
  point after a held 0 or 1 (run by hand in `/work/runs/layout/benches/bbpd_tt_unprimed`), so
  both decisions at +1 ps were wrong. The switching point is now found under the same
  condition as the tests. The held value itself moves it by only 0.04 ps.
- The same deck first required each test skew at the pins within 0.5 ps of the set value.
  Kickback misses that at 50 ps, as above, so the check now asks only for the right side and
  at least half the distance.
- The first tic run before the change (`/work/runs/layout/benches/tic_tt_before`) used the
  DCDL netlist with its 12 fF tap wire estimates, which were taken out before the run after
  the change. Its figures differ for that reason (step 2.384 ps, error 2.3899 ps, raw
  26.019 ps, offset 26.088 ps, range 123.9 to 580.46 ps). The unchanged deck was therefore
  run again on the later netlist for the table above.

Note that every comparison of the tic bench starts from the solved operating point, with
the latch at its metastable point. Its `detector_offset_ps` is therefore the first
decision's offset, about 1.8 ps from that of a detector holding a decision. The offset
cancels there all the same, because T0 and T1 are compared under the same condition.
