# Two-run form of the loop bench

The whole transistor loop at one corner, with the product's sequence from the supply ramp to
the dither, simulates 850 to 950 ns at 8 to 10 s of CPU a ns. That is over the 30 minutes a
corner that the specification allows the whole loop, so two runs can take its place there
(`benches/loop/two_run.py`):

- a settling run in the loop model, which locks from cold at N = 16 and the corner's own
  temperature and gives the settled codes;
- a short run of the whole transistor deck that starts from those codes offset to
  T1 - T0 = +8 ps, walks to the transistors' own trip point and dithers there.

`t1_t0`, `spur`, `select_width`, `select_cover`, `power` and `locked` come from the transistor
run. The settling run's figures carry the prefix `settle_`. Its ring, dividers, comparator and
DACs are the model's equations, fitted to the block benches at the corner, and are not
transistors.

## Settling run

The parameter file comes from the model bench's own block runs at the corner
(`benches/model/run.py --only-params`), run from inside the loop bench because benches share
no results. A hand run can name a parameter file with `--params`. The bench prints
`params_from_blocks = 1` when that file was written by the model bench (its printout lies
beside it) and 0 otherwise, for instance for the sample parameters in `tests/cases/model`.

`rinft_model PARAMS cold 16` locks at every temperature point of the file, and the codes and
DCDL code at the corner's temperature (27 C typical, 125 C slow, -40 C fast) are taken. When the
model does not lock, the bench prints `settle_locked = 0` and `locked = 0` and runs no
transistors, since there is no start.

The start codes are the settled codes with the fine code lowered by

    units = round((8 ps - comparator_offset_ps) / (N fine_step_ps))

because the settled codes sit at the model's trip point. When the fine code would leave the
DAC, one medium code is borrowed at the model's medium-to-fine ratio, so the walk never
carries.

The model's DCDL is linear in its codes, fitted at codes 0.0, 15.0 and the two ends of one
coarse code. Near 312 ps it can be several codes from the transistor DCDL's code (at the slow
corner the comparator run stores code 99 for T0, where the linear DCDL gives 277 ps). The
transistor run therefore starts from the code that the model bench's comparator run stores
for T0 at the corner (`stored_code` in that bench's printout), and the model walk from the
model's own code.

## Transistor run

The deck is the loop bench's own (`loop_deck.deck()`): supply ramp from zero over 2 ns,
reference through 50 ohm, power-on reset to 25 ns, rinft_ctrl in d_cosim inside the wrapper
`loop_ctrl.sv`. The wrapper reads `preload.txt` from the run folder and deposits the logic
state through hierarchical references, 1 ps after the clock edge at which the sequence reaches
each state. Nothing is added to the product RTL, and without the file the wrapper runs as
before.

| moment | deposited |
|---|---|
| reset release | ctrl (enable, N = 16, manual, gear override 1, short lock window), the start codes, sequencer in bias settle for `bias_cycles` |
| phase alignment | alignment count `align_cycles` |
| pull-in | pull-in count `pull_in_cycles` |
| DCDL search | acquisition: DCDL code with a calibration cycle first, tracker running from the start codes in the chosen gear and step |

Bias settle (3 cycles) and alignment (4 cycles) keep the counter held for 70 ns from the
reset release while the ring starts and its tails settle, and the alignment then releases it
on a ring edge after a reference edge as in the product. The pull-in (6 cycles) injects for
ten reference cycles. The DCDL search and the medium gear are skipped, and these are what
make the whole loop long.

The walk starts in the gear and step with which the settling model, replaying this very start
(`rinft_model walk`), reaches its first single-step reversal soonest: single steps, or halving
steps from 2, 4 or 8 units. The largest step is not always the fastest, because the stored T0
dithers over one DCDL step and an early overshoot then costs several steps back. On the
typical sample parameters the halving gear from 2 units dithers after 135 ns, and single steps
or a step of 4 after 195 ns. Without a model walk the halving gear at a step of 4 is taken.
Gear override 1 then holds single fine steps through the dither, so the dither is one fine
step of the DAC and not the F = 5 fraction, which would leave the code still for 16
decisions. The wrapper ends the run ten logic cycles after the first single-step reversal.

The deck runs with KLU (`.option klu`, through a header file in the run folder that includes
the corner's header). Before the ring starts it takes about 6 s of CPU a simulated ns, against
about 10 s with the default solver on the same deck; with the ring running it takes 8 to 11 s.

## Figures

| figure | run | meaning |
|---|---|---|
| `settle_band`, `settle_medium`, `settle_fine`, `settle_dcdl`, `settle_lock_us` | settling | codes and lock time at the corner's temperature |
| `start_band`, `start_medium`, `start_fine`, `start_dcdl`, `start_offset_units` | settling | start of the transistor run |
| `start_gear`, `start_step`, `settle_walk_ns` | settling | chosen walk, and the model's time to its first single-step reversal |
| `start_t1t0_ps` | transistor | mean T1 - T0 of the counted cycles from 10 ns before the preloaded acquisition to the first code change |
| `walk_decisions`, `walk_ns` | transistor | T1 decisions and time from the acquisition to the first single-step reversal |
| `wrong_corrections` | transistor | T1 decisions more than one DCDL step plus one fine step (as T1 - T0) from the dither mean whose code change has the wrong sign or is missing |
| `t1t0_ps`, `t1t0_mean_ps`, `t1t0_pp_ps` | transistor | largest \|T1 - T0\|, mean and peak-to-peak over the compared cycles of the dither (`rinft_meas loop --gate dither`) |
| `spur_dbc`, `select_width_periods`, `select_margin_ps` | transistor | over the dither, as in the whole loop |
| `count_errors` | transistor | reference cycles without N output periods, from 10 ns before the acquisition |
| `locked` | transistor | 1 when the dither was reached and held with every count right, no wrong-signed correction, the first correction upwards and `rinft_meas` judging the dither locked |
| `model_error_pct` | both | `rinft_meas agree` on the transistor listing and the model's walk from the same preloaded start |

A correction is read at the next T1 comparison, because the tracker moves its codes two
logic cycles after the comparison that decided them. The bench checks its own arithmetic at
every run against the cases `tests/cases/loop/two_run*` (DCDL code search, start codes, the
walk check on a right and a wrong-signed walk, the model's reversal time, and garbled inputs).

## Runs

All hand runs, N = 16.

| run | corner | what | result |
|---|---|---|---|
| `params_slow` | slow | model bench's block runs (`--only-params`), 1601 s CPU | bands 313.8 ps for band 3 at 125 C; `medium_step_ps` 0.0000 at -40 and 27 C and 0.0021 at 125 C, so the model rejects the file |
| `params_fast` | fast | the same, 1681 s CPU | bands 171.6 to 240.1 ps over all temperatures, `medium_step_ps` 0.0001 to 0.017 |
| `fast1` | fast | two-run bench on `params_fast` | settling run: calibration failed at -40 C after 4.21 us; `settle_locked = 0`, `locked = 0`, no transistor run |
| `short1`, `short2` | typical | first 60 and 47 ns of the transistor run, default solver and KLU | stopped to free the CPU for the corners; they gave the solver speeds above |
| `slow1` | slow | transistor run alone, start by hand (below), circuits as read at 22:24 | stopped at 134.70 ns, output buffer npn at NaN |
| `slow2` | slow | the same with fine 0, circuits as read at 22:47 | stopped at 129.75 ns, the same npn at NaN |

`slow1` started from band 3, medium 64, fine 2 and DCDL code 99, worked by hand from
`params_slow` as the bench would (band 3 is 313.80 ps at medium 64 and fine 32 at 125 C, the
trip point lies at 312.40 ps, so the model would settle at fine 9, and +8 ps is 7 fine units
lower), because the model does not take that file. It could have no model comparison for the
same reason. The preloaded start ran as planned: reset release at 43 ns, bias settle from
53 ns, alignment from about 83 ns, pull-in from about 123 ns. The ring ran within a few ns of
the bias enable, and its period over 10 ns windows was 307.37 ps (60 ns), 311.06, 311.31,
311.46, 311.67 and 312.07 ps (110 ns), so the tails still drifted by 0.1 to 0.2 ps a 10 ns
(2 to 3 ps of T1 - T0) 60 ns after the enable. The run stopped at 134.70 ns, as the first
select pulse rose: "The temperature limiting function received NaN", then "Timestep too
small" on `xtop.xoutbuf.xq4`. It took about 1000 s of CPU (8.4 s a ns from 66 to 105 ns).

`slow2` repeated it from fine 0 with the circuits as they stood at 22:47 (bias as of 22:26).
The tails now settle within about 20 ns of the enable: the period was 315.58 ps at 60 ns and
315.73 to 315.97 ps from 70 to 130 ns. That is 4.0 ps a period longer than `params_slow`
gives for these codes (311.8 ps), so the start would have been T1 - T0 = -53 ps, not +8 ps:
the block runs predate this bias. The run stopped at 129.75 ns, again as the first select
pulse rose, with the same NaN on `xtop.xoutbuf.xq4`. It took about 18 minutes of CPU.

No transistor run at the slow or fast corner reached the acquisition, so there are no
`t1_t0`, `spur`, `select_width` or `select_cover` figures from the two-run form yet, and no
`model_error_pct`. The typical corner was not run: no parameter file from the current
circuits was at hand, and the model bench's typical block runs at 21:48 put band 7 at 292 ps at medium 64, short of
312.5 ps.

## Failures met

- The model's linear DCDL misses the transistor DCDL's code near T0 by 11 codes at the slow
  corner, so a start from the model's code would take the first T1 decisions against a wrong
  T0. Fix: the transistor run takes the code that the comparator run stores.
- At the slow corner the output buffer's npn `xq4` reaches NaN in its self-heating as the first
  select pulse rises (slow1 with the bias as of 21:48, slow2 with the bias as of 22:26), and the
  transient stops. A whole-loop hand run at the slow corner with the circuits as of 21:20 (s1)
  passed three select pulses, and one at the typical corner with the bias as of 21:48 (c1)
  stopped on the same device when the tails were enabled. The cause is in the circuits. The
  bench reported it as a co-simulator fault, because the deck's checkpoint loop reloads the
  logic after the abort; it now adds the solver's own reason and time.
- The block runs at the slow and fast corners were made while `dac_medium` was being redrawn,
  and show no medium step. The settling model needs a positive step, and at the fast corner no
  band comes near 312.5 ps, so the fast settling run cannot lock. Both are states of the
  circuits, to be rerun once they settle.
