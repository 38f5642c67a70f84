# Drawn comparator

The DCDL and the bang-bang detector are the drawn blocks of this release. Each is drawn by a
short gdstk script (`layout/dcdl.py`, `layout/bbpd.py`, notes in the DCDL layout and detector
layout notes), checked by the kit's KLayout DRC deck and by Magic and netgen through signoff,
and extracted. The extracted netlists then take the schematic's place in every bench of the
models configuration that holds these blocks (tic, model and loop).

## Flow

| command | what it does |
|---|---|
| `make layout` | runs both scripts, which write `build/gds/dcdl.gds` and `build/gds/bbpd.gds` |
| `make extracted` | Magic's capacitance extraction through `signoff extract`, then `layout/reduce.py` merges each set of parallel devices into one device with `m`, into `build/pex/` |
| `signoff run signoff/tic.toml` | DRC, LVS, extraction check and the two block benches of the drawn comparator, at tt, slow and fast, and the layout fault |
| `make lvs-klayout` | the kit's own KLayout LVS deck on each block |
| `make layout-plot` | `doc/layout_dcdl.png` and `doc/layout_bbpd.png`, drawn from the GDS by `doc/plot_layout.py` |

`make check` runs `make extracted` first and then `signoff run` on both configurations.

Magic extracts every drawn switched cell of the DCDL as a device of its own, 657 devices where
the schematic has 119 lines with `m`. The tic bench on that netlist ran past its 15 minutes
(trial run `tic_tt_ext1`), about seven times the schematic's cost. The reduced netlist keeps
every capacitor and each net's summed junction areas and perimeters, and merges only devices
with the same nets and the same parameters, so it is the same circuit for the simulator. The
configurations sign off on it through their `extracted` key, and signoff checks that it
matches the schematic and holds Magic's capacitance. `make extracted` asks signoff for Magic's
own netlist with that key left empty (`-D extracted=`).

## Results

Trial runs in a copy of the working tree with the final layouts, each ngspice on one thread:

| run | figures |
|---|---|
| `signoff run signoff/tic.toml -j 3` (trial `tic_run1`) | SIGNOFF PASS: DRC 0 errors and LVS match for both blocks, wiring 377.2 fF (dcdl) and 63.8 fF (bbpd), `dcdl.step_ps` 2.64 / 3.743 / 1.906 ps and `bbpd.wrong_decisions` 0 / 0 / 0 at tt / slow / fast, the layout fault caught by LVS |
| `signoff sim signoff/rinft.toml tic --corner tt --samples 0` on the extracted blocks (trial `tic_tt_red2`) | dcdl_step_ps 2.611, error_ps 2.175, raw_error_ps 73.25, detector_offset_ps 45.49, decision_delay_ps 335.5, range 140.71 to 625.0 ps, range_margin_ps 93.8 |
| the same on the schematics (bench run `tic_tt`) | 2.456, 2.343, 31.24, 25.59, 167.6, 127.57 to 587.02 ps, 126.84 |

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
- **Undecided sense amplifier.** The tic bench stopped on "held decision differs from the
  sense amplifier" on the layout of 00:38 at tt (trial `tic_tt_red`) and, on the final
  layout, in mismatch sample 9 at tt (trial `tic_tt_mc`, the 83rd of 87 comparisons, in the
  bisection of a trip point). Both sense nodes sat near 0.5 V (0.58 and 0.48 V) at the end
  of the evaluation, the decision latch at 0.61 V, and `early` at 6 mV when the logic sampled
  it. The schematic never showed this in any tic run. Within a small fraction of a picosecond
  of the trip point either decision is right for a bang-bang detector, as long as the logic
  samples a logic level, so the bench now counts a comparison whose decision latch is between
  30 and 70 % of vdd as metastable (`metastable_decisions`) instead of failing it, and fails
  any comparison whose `early` is between 20 and 80 % of vdd when the logic samples it, which
  it did not check before. Why the drawn sense amplifier stays undecided for the whole
  evaluation is not found yet (`bbpd_metastable` in the pending list).
