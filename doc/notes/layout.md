# Drawn comparator

The DCDL and the bang-bang detector are the drawn blocks of this release. Each is drawn by a
short gdstk script (`layout/dcdl.py`, `layout/bbpd.py`, notes in the DCDL layout and detector
layout notes), checked by the kit's KLayout DRC deck and by Magic and netgen through signoff,
and extracted. `signoff/tic.toml` judges each block alone on its extracted netlist. The
benches of the models configuration that hold these blocks (tic, model and loop) still
simulate their schematics, because with the extracted blocks the slow corner failed (CI run
below).

## Flow

| command | what it does |
|---|---|
| `make layout` | runs both scripts, which write `build/gds/dcdl.gds` and `build/gds/bbpd.gds` |
| `make extracted` | Magic's capacitance extraction through `signoff extract`, then `layout/reduce.py` merges each set of parallel devices into one device with `m`, into `build/pex/` |
| `signoff run signoff/tic.toml` | DRC, LVS, extraction check and the two block benches of the drawn comparator, at tt, slow and fast, and the layout fault |
| `make lvs-klayout` | the kit's own KLayout LVS deck on each block |
| `make layout-plot` | `doc/layout_dcdl.png` and `doc/layout_bbpd.png`, drawn from the GDS by `doc/plot_layout.py` |

`make check` runs `make extracted` first and then `signoff run` on both configurations.

## The extracted blocks in the models configuration

With `layout` and `extracted` keys for both blocks in `signoff/parts/tic.toml`, `.ci/run` on a
clean clone of commit 61d70a1 failed: the tic bench at the slow corner stopped on a comparison
whose `early` was between 20 and 80 % of vdd when the logic sampled it, and the model bench at
the slow corner stopped on its own check of the same kind ("compare_2_15_377.376_125: the held
decision is not at a logic level", in the search of the detector offset). Every other row of
the tic and model benches passed at tt and fast (comparator_mismatch 3.12 ps over its 20
samples), and the loop at tt locked with the trial's figures below (t1t0 5.93 ps, spur
-38.2 dBc, 54.67 mW, 3698 CPU-s closed loop and 4449 with its open-loop runs, beside the
hand runs). Both failures are the drawn detector's slow decisions near its trip point (below), which
at the slow corner reach the logic's sample. The keys are therefore taken out again, and the
models configuration simulates both blocks' schematics until the detector is repaired
(`extracted_in_models` in the pending list). That run was stopped during the faults, after
the rows, so `signoff/tic.toml` did not run in it. On the schematics, with the bench's new
check, the tic bench gave dcdl_step 3.242 / 1.784 ps and comparator_error 2.598 / 1.640 ps at
slow / fast, comparator_mismatch 1.27 to 2.88 ps over its 20 samples at tt, and no metastable
decision in any of these runs, and the model bench met every row at slow (trial runs
`s_tic_slow`, `s_tic_fast`, `s_tic_tt_mc`, `s_model_slow`).

Magic extracts every drawn switched cell of the DCDL as a device of its own, 657 devices where
the schematic has 119 lines with `m`. The tic bench on that netlist ran past its 15 minutes
(trial run `tic_tt_ext1`), about seven times the schematic's cost. The reduced netlist keeps
every capacitor and each net's summed junction areas and perimeters, and merges only devices
with the same nets and the same parameters, so it is the same circuit for the simulator. The
drawn comparator's configuration signs off on it through its `extracted` key, and signoff checks that it
matches the schematic and holds Magic's capacitance. `make extracted` asks signoff for Magic's
own netlist with that key left empty (`-D extracted=`).

## Results

Trial runs in a copy of the working tree with the final layouts (folders under
`/work/runs/layout/trial` of this session's machine), each ngspice on one thread:

| run | figures |
|---|---|
| `signoff run signoff/tic.toml -j 3` (trial `tic_run1`) | SIGNOFF PASS: DRC 0 errors and LVS match for both blocks, wiring 377.2 fF (dcdl) and 63.8 fF (bbpd), `dcdl.step_ps` 2.64 / 3.743 / 1.906 ps and `bbpd.wrong_decisions` 0 / 0 / 0 at tt / slow / fast, the layout fault caught by LVS |
| `signoff sim signoff/rinft.toml tic --corner tt --samples 0` on the extracted blocks (trial `tic_tt_red2`) | dcdl_step_ps 2.611, error_ps 2.175, raw_error_ps 73.25, detector_offset_ps 45.49, decision_delay_ps 335.5, range 140.71 to 625.0 ps, range_margin_ps 93.8 |
| the same on the schematics (bench run `tic_tt`) | 2.456, 2.343, 31.24, 25.59, 167.6, 127.57 to 587.02 ps, 126.84 |
| `signoff sim signoff/rinft.toml tic --corner tt -j 4`, 20 mismatch samples on the extracted blocks (trial `tic_tt_mc2`) | comparator_mismatch 1.55 to 3.12 ps over the samples |
| `signoff sim signoff/rinft.toml model --corner tt` on the extracted blocks (trial `model_tt2`) | every model row met; dcdl_fine_ps 2.519, detector_offset_ps 46.81, stored_code 114 |
| `signoff sim signoff/rinft.toml loop --corner tt` on the extracted blocks (trial `loop_tt`, CI's first loop form) | locked, t1t0_ps 5.93, spur_dbc -38.2, select_width_periods 0.496, select_margin_ps 71.9, 54.67 mW, 500 ns closed loop in 3344 CPU-s (3980 with its open-loop runs) |
| the same loop in `.ci/run` of commit 8cf238f, on the schematics | 6.26 ps, -38.1 dBc, 0.497, 72.0 ps, 54.66 mW, 2912 CPU-s (3493) |

The drawn detector's wiring moves its switching point by 16 ps at tt and 22 ps at slow,
mostly through the sense-node wiring (detector layout note), and slows its decision from 168
to 336 ps. Both stay inside what the comparator cancels: T0 and T1 go through the same
detector, the comparator error after cancellation fell from 2.34 to 2.18 ps, and 93.8 ps of
the DCDL range is left over at tt after the larger offset.

The DCDL's wiring adds 0.68 fF to every cell node and 4.8 to 8.4 fF to each tap over the
12 fF estimates that the schematic carried, so its largest fine step rose from 3.20 to
3.74 ps at the slow corner, within the 4 ps limit.

The detector's held decision still moves its switching point by about 2 ps at the slow corner
(0.04 ps in the schematic), against about 2 ps of room at the ±1 ps tests. A second device
row for the decision latch, which would lighten the sense and decision nodes, is not drawn.

## Kit LVS deck

`make lvs-klayout` gives both blocks "Comparison mode: PASS (netlists match)" (run of 22 Dec,
about 6 s a block). The deck reads MOS devices only from `M` lines and stops at the comments
after `;`: on the schematic as written it reads no circuit and reports that the netlists
don't match. The target therefore gives it a copy with each device as an `M` line and the
comments cut (`build/lvs-klayout/CELL/CELL.cdl`).

## Layout fault

`tests/faults/dcdl_drain_via.patch` leaves the Via1 over each switch's drain out of the DCDL
script, so every switched cell is drawn off its tap. signoff's LVS catches it (trial
`tic_run1`: 396 nMOS in the layout against 60 in the schematic, the code ports on gates of
switches with open drains).

## Failures met

- **Unmerged extraction too slow.** The tic bench on Magic's netlist ran past signoff's 15
  minutes at tt. Fix: `layout/reduce.py` merges parallel devices as above, and the same bench
  then took about 3 minutes.
- **Held decision on early detector layouts.** On the detector layouts of 00:20 and 00:38
  UTC the detector bench saw the held decision move the switching point by 5.7 and 0.94 ps.
  Cause: heavy sense-node wiring (14 fF, 2.9 fF of it coupling to the hit inverters). Fix:
  the sense routing and the hit and write devices were redrawn (detector layout note).
- **Model bench's coarse code.** On the extracted blocks the model bench stopped with
  "312.5 ps lies outside the fine range of coarse code 5" (trial `model_tt`). It chose the
  coarse code for the interval alone, while the line must reach the interval less the
  detector's offset, which grew from 25 to 47 ps. Fix: the bench chooses the coarse code
  again once it has measured the offset; on the schematics the first choice stands, as
  before.
- **Slow decisions near the trip point.** The tic bench stopped on "held decision differs
  from the sense amplifier" on the detector layout of 00:38 at tt (trial `tic_tt_red`) and,
  on the final layout, in mismatch sample 9 at tt (trial `tic_tt_mc`, the 83rd of 87
  comparisons, in the bisection of a trip point). The decision latch sat at 0.61 V when the
  bench checked it, while `early` was at 6 mV when the logic sampled it. The schematic never
  showed this in any tic run.

  A hand deck of the detector alone (tt, 2 ps step, about 35 CPU minutes of sweeps) found
  the cause. The sense amplifier has no second stable state: a forced sweep of sense_p
  crosses zero current once, regeneratively, at 0.591 V, on both netlists. It is a slow
  metastability. The sense-node wiring, above all 1.90 fF between sense_n and sense_p and
  about 1 fF from each hit node, raises the sense amplifier's effective time constant from
  63 to 129 ps, and the skew window that is still undecided 850 ps after the clock edge
  grows from 5e-5 to 0.21 ps, which the bench's bisection to 0.2 ps often reaches. The hit
  inverters then sit near their threshold, both write nMOS half on, and the decision latch,
  with its weak keepers and 4.91 fF between `decision` and `decision_bar`, leaves its own
  metastable point with about 370 ps an e-fold. Stronger keepers (0.4/0.13 and 0.6/0.13)
  with less decision and sense-node coupling shrink the window at 2.5 ns from 0.014-0.033 ps
  to about 1e-5 ps in that deck; neither is in the product yet.

  The bench now also fails any comparison whose `early` is between 20 and 80 % of vdd when
  the logic samples it, which it did not check before, and counts a comparison whose decision
  latch is between 30 and 70 % of vdd at its check as `metastable_decisions`. In
  commits 3e6f1c6 to 253b685 such a comparison was counted instead of being held to the
  check that the held decision equals the latch's; that loosened the check and is undone, so
  the bench fails it as before. On the final layout the count was 0 in the nominal tt run
  and 0 to 9 in the 20 mismatch samples (trial `tic_tt_mc2`, with the loosened check). The
  repair stands in the pending list as `bbpd_metastable`.

  A first repair is kept as `doc/candidates/bbpd_keepers.patch`: the stronger keepers and a
  redrawn channel that cuts decision to decision_bar from 4.91 to 1.74 fF, sense_n to
  sense_p from 1.90 to 1.24 fF and each hit node to its sense node from 1.00 to 0.68 fF. In a
  copy of the tree it passed DRC, LVS, the detector bench at every corner and the tic bench
  at tt with no metastable decision. It stays out of the product because the held decision
  then moves the switching point by 2.3 ps at the slow corner, leaving 0.07 ps at the 1 ps
  tests, and because it has not run under mismatch or in the loop. With the stronger
  keepers, the hit nodes' coupling to the sense nodes is what moves the switching point with
  the held decision (1.3 ps at slow without it, in a deck with that coupling taken out).
- **Input pair stress.** The same deck shows drain_b kicked to 1.56 V at the rising edge of
  `a` (1.49 V on the schematic), 1.41 V across input_b against the 1.32 V allowed
  (`bbpd_input_stress` in the pending list).

## Detector repair: lower hit threshold (session of 22 Dec)

Attempt: doc/candidates/bbpd_keepers.patch, and in addition the hit inverters skewed to a low
threshold (nMOS 0.3 to 0.5 um, pMOS 0.6 to 0.3 um, in circuits/bbpd.sp and layout/bbpd.py), so
that neither write nMOS turns on while both sense nodes sit near the sense amplifier's 0.59 V
metastable point. In a clone of d944ccc with both changes (trial folder `/work/trial/main` of
that machine), `make extracted` and `signoff run signoff/tic.toml -j 3`, whose detector bench
runs on the extracted netlist, gave DRC 0, LVS match and the layout fault caught, but
`bbpd_drawn_decisions` failed at the slow corner: after a
held 0 the decision flips at a skew of -57.27 ps and after a held 1 at -52.86 ps, 4.4 ps
apart, so the test skews at 1.2 ps after a held 1 were decided wrongly (2 wrong decisions). At
tt and fast there were none (switching points -37.61 and -28.07 ps). The held decision moves
the switching point about twice as far as with the keepers alone (2.3 ps, in the last
session's trial). No waveform of this run was read, so the cause is not known; one guess not
yet checked is that the weaker hit pMOS writes later, while the sense amplifier is still near
balance. Not kept.
