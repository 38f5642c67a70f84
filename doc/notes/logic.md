# Control logic notes

## Reference watch sees both clock edges

A toggle flop on the rising edge of `clk_ctl` changes once a logic cycle, which is M
div_half cycles at lock (4 at N = 16 to 18) and up to 6 at the fastest bank during the
search. With one cycle of uncertainty in the synchroniser, a limit of four div_half cycles
then flags a running reference. We bring both edges of `clk_ctl` across, one toggle flop on
each, so an edge is seen every 1.5 to 3 div_half cycles. The `ref_watch` testbench runs
div_half from 4.0 ns down to 1.6 ns without a false flag. A hand run with a limit of three
flags a running reference at 1.6 ns, and one with a limit of six takes nine cycles to see
an outage, so the testbench separates both.

## Halving steps after a carry

The tracker testbench keeps the case of R20 (design review). A closed loop around a linear
ring follows a drift in the tracking gear with carries at both ends. With single fine steps
after each carry the error stays within 2 fine units. A hand run of a tracker that resumes
halving steps of 16 after a carry fails that case at 14 units, the overshoot R20 predicts.

## Loss of lock through the temperature ramp

With a loss threshold of 40, the model's 2 ms ramp (hand runs of `rinft_model ramp` on the sample
parameters of `tests/cases/model`, N = 16) lost lock 11 times and the logic bench's ramp
(`tests/cases/logic/nominal.params`) 12 times, every time within a few hundred ns of a carry. At
F = 5 the fraction can sit near one end while the signs alternate, and a move the other way
then takes up to 31 decisions of one sign. The carry and its single steps add a few more, and
the reversal that ended them used to step back, so the fraction at mid-range needed another
16 such decisions. The sum reached 52. We now end the single steps at the reversal without a
step, which brought the largest sum while locked to 34 (model ramp) and 36 (logic bench
ramp), and we raised the default loss threshold to 48. T1 - T0 through the model's ramp
stayed at 5.05 ps.

## DCDL fine code ran out after a hot start

**Failure.** `tic_ctrl` searched the DCDL code once and afterwards moved only the fine code,
which stops at 0 and 31. The search leaves the fine code between 16 and 28, and the extracted
line's delay at a fixed code grows by about 10 % from -40 to 125 C (transistors, extracted DCDL,
delay runs of runs before1), 12 to 18 fine units at the stored code. A code stored at 125 C must rise by that much as the die cools, so it ran into
31, the DCDL then held less than T0, and the tracker trimmed the ring until T1 matched the
short DCDL. The lock flag stayed set, because the T1 signs still alternated. A start at -40 C
moves the code down and had room, which is why the specification's ramp row passed.

The model's DCDL now takes its delay at each temperature point from the extracted line
(`dcdl_offset_ps.T`, `dcdl_coarse_ps.T`, `dcdl_fine_ps.T`), and `rinft_model PARAMS ramp_hot N`
locks at 125 C and runs to -40 C and back in 2 ms. Before the repair the model bench gave
(`signoff sim signoff/rinft.toml model --corner C`, runs before1_tt, before1_slow and
before1_fast, on the tree without the carry):

| corner | largest \|T1 - T0\| over N = 14 to 18 (model) | at N | DCDL code at lock, at -40 C |
|---|---|---|---|
| tt | 18.31 ps | 17 | 2/25, 2/31 |
| slow | 12.72 ps | 15 | 1/24, 1/31 |
| fast | 23.52 ps | 14 | 8/26, 8/31 |

**Fix.** At either end of the fine code the calibration carries into the coarse code, to fine
21 from 31 and to fine 10 from 0. A coarse step spans 11.0 to 11.7 fine units on the extracted
line at every corner and temperature (delay runs of runs before1), so the carry lands within
a unit of the next code. Calibrations then run in every logic cycle, and no T1 decision is made, until two
decisions after the carry disagree, which puts the code back on one of the two codes around
T0. At the ends of the whole line (15/31 and 0/0) the T1 decisions go on, as before. The same
parameter files with the repaired logic give 4.89, 4.22 and 4.16 ps at tt, slow and fast
(`rinft_model ramp_hot N` on the files of runs before1), with one or two DCDL carries in 13 of
the 15 ramps. The model bench in the `.ci/run` of commit e818cda gave the same figures.

The losses of lock that these ramps print (up to two in a ramp at the slow and fast corners,
none at tt) come before and after the repair, some at N where the DCDL never carries. Their
times were not traced. A drifting DCDL also brings out a loss in the logic bench's cold ramp:
with the drift of `dcdl_drift.params` in `nominal.params`, `temperature_ramp` lost lock at
41.8 C, 1.44 us after a medium carry, with the old and with the new `tic_ctrl` (hand runs of
the logic bench on a copy of `nominal.params` with that drift, model). The other logic cases
therefore keep a DCDL that does not drift, and `dcdl_drift_hot_start` holds the carry. The
losses are traced in the next note.

## Lock lost where T0 falls within a DCDL step

A loss of lock was found at the slow corner, N = 16, in a ramp locked at -40 C: 667 us into the
ramp, 1.4 us after a medium carry, the 64-decision sign sum reached 50 against the loss
threshold of 48, while |T1 - T0| stayed within 4.4 ps. The model's ramps had met no such case,
and nothing in the model or logic bench moved where T0 falls within a DCDL step.

The model bench now runs both ramps (locked at -40 C and at 125 C) at every N with the DCDL's
offset moved by 0, 0.2, 0.4, 0.6 and 0.8 of its fine step at every temperature point
(`rinft_model PARAMS ramp N SHIFT`, `ramp_hot N SHIFT`), and prints the losses and the largest
sign sum while locked; `ramp_sweep_lock_loss` holds the losses. Before the repair (the model
bench's loop-model part run by hand on the parameter files of runs before1_tt, before1_slow and
before1_fast; the ring and DCDL have not changed since):

| corner | losses over the 50 ramps | ramps with a loss | largest sign sum | largest \|T1 - T0\| |
|---|---|---|---|---|
| tt | 9 | 9 | 50 | 5.39 ps |
| slow | 16 | 14 | 50 | 4.50 ps |
| fast | 12 | 11 | 50 | 4.20 ps |

**Cause.** T1 decisions are made at whichever of the two codes the calibration dithers
between, so the comparator cannot tell where T1 - T0 lies within one DCDL step: 2.2 to 5.7
fine units of T1 - T0 over the corners, N = 14 to 18 and temperature (the parameter files'
`dcdl_fine_ps.T` over N `fine_step_ps.T`). Within that window the signs alternate, and outside
it they are one-sided. The window always holds the balance point and jumps by a whole step
when the stored T0 moves to a new pair of codes, as the DCDL's delay drifts against the ring's
period through the ramp. Traces of the model (a copy of the model printing every T1 decision)
show two ways to leave the code units outside the window. The first jump after lock finds
T1 - T0 wherever the acquisition left it in the window (slow, N = 14, shift 0.6: 2 ps out,
9 us into the ramp). After a carry the single steps end one unit past the window's edge when
the last step is taken on a decision made at the dither's far code, and the carry's settling
can move the stored pair by a code at the same time (slow, N = 18, shift 0, 452.4 us: the
steps ended at fine 27, and the signs alternated again only at 29). At F = 5 each unit
outside then costs 32 one-sided decisions, and the window loses lock at 57 like signs of 64.

**Fix.** In the tracking gear a run of 16 like signs falls back to single steps until the next
reversal, which takes no step, as after a carry; then the gear returns with the fraction at
mid-range. Well inside the window the signs alternate with the dither, so the rule acts
where the code has left it. The same parameter files gave (the model bench's loop-model
part by hand, as before the repair; the model bench in the `.ci/run` of commit 8139f94 gave the
same figures):

| corner | losses | largest sign sum | largest \|T1 - T0\| | `ramp_t1t0_ps` | `ramp_hot_t1t0_ps` | `track_bw_mhz` |
|---|---|---|---|---|---|---|
| tt | 0 | 32 | 4.93 ps | 4.58 (4.63 before) | 4.84 (4.89) | 0.379 (0.098) |
| slow | 0 | 32 | 4.32 ps | 3.58 (4.02) | 4.16 (4.22) | 0.379 (0.153) |
| fast | 0 | 24 | 4.01 ps | 2.83 (2.90) | 3.65 (4.16) | 0.379 (0.263) |

The tracking bandwidth is now the step response's, 16 decisions and a few single steps, and
stays under the 2 MHz limit. Runs of 12, 20 and 24 also lost no lock, with largest sign sums of
24, 38 and 44 (hand sweeps of the same files, a copy of the model with `RUN_LENGTH` changed);
16 leaves a margin of 16 under the threshold. The model's jitter estimate at tt rose from 0.474
to 0.522 ps rms (bang-bang part 0.273 to 0.349 ps; `rinft_model jitter` by hand on the file of
run before1_tt, and 0.522 in the `.ci/run` of commit 8139f94), against the 6 ps limit and the
4 ps stretch, and took 0.51 to 0.52 ps with every run length tried. In the logic bench (hand
runs on the old and the new tracker, logic in the model) the largest |T1 - T0| after lock at
N = 18 rose from 4.73 to 5.35 ps, and the ramps moved by under 0.1 ps. The cold ramp with the
DCDL of `dcdl_drift.params` and the nominal comparator (new case `temperature_ramp_dcdl_drift`)
lost lock 1.44 us after a medium carry on the old tracker and keeps it now, in the same hand
runs; on `dcdl_drift.params` itself, whose comparator balances near T1 = T0, the old tracker
kept lock through the cold ramp. The loop bench's
starts write gear override 1 or 3, which keep the tracker out of the tracking gear, so the
rule does not act in its runs or in the model's replays that `model_agreement` compares.

## Ring-domain counter at the fastest band

The first frequency counter was an 11-bit binary counter clocked by div_half, which reaches
about 700 MHz at the fastest bank. Synthesised on the slow library (1.08 V, 125 °C) and timed
in OpenSTA with div_half at 1.45 ns, its carry chain arrived at 1.72 ns against 1.25 ns
(hand run, ideal clocks, no sizing). The count is now three bits, three bits and the rest,
with the carries into the upper parts decided a cycle ahead and the top increment computed
while the top bits wait 64 edges. The same run then gives +0.39 ns of slack in the div_half
domain and +3.9 ns at 10 ns in the `clk_ctl` domain. The testbench checks that the Gray code
moves one bit per edge through every wrap.

## Analog controls come from flops

`en`, `load`, `inject` and the watch flag were first decoded from the state register. A
state change such as 7 to 8 passes through other codes for a moment, and a glitch on `load`
holds the counter over a ring edge. The watch flag also feeds a synchroniser, which can
capture a glitch. All four now come from flops, one logic cycle after the state.

## Icarus pitfalls

- Icarus 13 returns 1 for `$isunknown` of a concatenation even when every bit is known, so
  the testbenches apply it to a named wire.
- `$countones` of an expression such as `a ^ b` miscounts (9 for a single differing bit),
  so the testbenches count a named variable.
- An automatic function that returned a 253-bit mask miscounted in the reset testbench. The
  count there is now a task, and the testbench checks it against a known answer (three x and
  two z bits) before the reset test.

## Outage limit of the logic bench

The logic bench's `reference_return` case first allowed four div_half cycles from the last
reference edge to the drop of `inject` and the lock pin. The watch counts its four quiet
cycles only once the last `clk_ctl` edge has crossed the two-flop synchroniser, so the drop
came 16.5 ns after that edge at N = 18 (about 6.6 cycles) and the case failed. No
synchronised detector can do better, because at the fastest bands `clk_ctl` edges arrive
only 2.5 div_half cycles apart and a shorter count would flag a running reference. The case
now allows the four quiet cycles plus three for the synchroniser and edge detect, and
passes.

## Band search bound at the slow corner

The band search first gave up when the nearest bank's count at medium mid-code was more than
an eighth of the target away, the half range that the plan gives the medium DAC. The DACs as
built move the period by about 24% each side of mid-code (127 steps of 1.2 ps). In the CI run
of commit dcd5afb the model bench failed at the slow corner: at 125 C bank 0 runs at 336.9 ps at
mid-code, 14.6% from the target at N = 17 and 17.5% at N = 18, and the calibration failed
although the medium DAC reaches both targets. The bound is now 3/16 of the target, which leaves
about 5% of the medium range for drift. With the slow corner's parameter file of that run the
model then locks at every N within 10.8 us (hand runs of `rinft_model cold`).

The ramp on the parameters that the model bench measures still lost lock (8 times at the
typical corner in the CI run of commit dcd5afb), and raising the loss threshold to 56 or 63
left 8 and 7 losses (hand runs of `rinft_model ramp` on that run's parameter file). Whole
windows of 64 decisions of one sign occur there, so the threshold is not the cause. The next
section gives the cause.

## Carries seen half-settled

With the halving step that stops at the fine end, the model's ramp on the parameter files of
the CI run of commit dcd5afb lost lock 3 times at the typical corner, 11 at the slow and 6 at
the fast corner (hand runs of `rinft_model ramp`). We suspected the stored T0, but a trace of
every comparison (hand run `ramp_trace`) shows the DCDL code alternating between the same two
codes for the whole ramp at each corner (185 and 186 typical, 88 and 89 slow, 314 and 315
fast). Every one of the 20 losses came 440 ns after a carry, in the same way:

- The carry restarts fine at 32, but a medium step is only 28.5 to 30.6 fine units in these
  files, so the carry moves T1 - T0 about 2 ps the wrong way (from -1.6 to -3.7 ps in the
  first loss at the typical corner).
- The two DACs step the opposite ways and settle with different time constants (4.2 and
  6.8 ns typical, 4.6 and 7.5 ns slow). The first T1 comparison after the carry saw the period
  move the wrong way for a moment (T1 - T0 near 0 ps typical) and gave a reversal.
- That reversal ended the single steps after the carry at once, and the tracking gear restarted
  at F = 5 from mid fraction, which needs about 100 decisions of one sign to take the 2 ps
  back. With the decisions of one sign that had led to the carry, the sign sum passed the loss
  threshold of 48 some 20 decisions after it.

With both settle times set to 0, 2 or 3 ns in the typical file, the same ramp keeps lock
throughout, so the tuning settling of R13 would cure it as well. The tracker now ignores the
two T1 decisions after every carry (`CARRY_SETTLE`, two or `SETTLE_DECISIONS` if that is more;
the parameter itself covers steps of the medium gear and stays 0). One ignored decision left
one loss at the slow corner, where the second comparison still saw 0.9 ps of the transient.
With two, the ramp loses lock 0 times at all three corners, and the largest sign sum over 64
decisions while locked fell from 50 to 40 (typical), 36 (slow) and 38 (fast). The logic bench
keeps the case in `temperature_ramp_slow_settle`, the nominal ring with the slow corner's
settle times, which dropped the lock pin with the tracker as it was and passes now.

## Out of the capture range

The select pulse can pull the ring by a quarter period (about 78 ps of T1 - T0) in a reference
cycle. When the DACs cannot reach the target by more than that, the reference edge misses the
pulse, the ring slips a cycle now and then, and the comparator's sign follows the beat. We
scanned a ring whose bank 3 is nearest to N = 16 but whose medium DAC (0.5 ps steps) ends 0.4
to 44 ps of period short (hand runs `cold_trace` of the model at 27 C, 80 us each). With 16.4 ps
short, the signs came two up and three down, the fine code walked slowly, and the lock detector
declared lock at 10.5 us with T1 - T0 at +-82.5 ps. Every other shortfall left the sequencer in
acquisition with no flag, with both DACs at their ends or the medium gear stuck at medium 0.

The lock detector now also needs a long frequency window (128 logic cycles, W M halved
prescaler edges) within one count of target, taken by `freq_cmp` while the tracker runs, since
the search is idle then. A window off target loses lock. Two in a row before any lock since the
start set calibration failed. The tracker flags a carry asked for with medium at its end while
unlocked, which also sets calibration failed before a first lock, and its medium gear hands
over to the fine DAC at either medium end as at a reversal, so a balance in the outermost
medium code is still reached. Once lock has been lost, the loop keeps trying with lock lost set,
as in `lock_loss_dac_end`. The short lock window of `ctrl[10]` judges lock on the signs alone.
After the change every shortfall of the scan ends in calibration failed without lock. The logic
bench keeps two of them (`reach_short_dac_end`, 4.4 ps short with both DACs pushed to their
ends, and `false_lock_beyond_capture`, the 16.4 ps beat), and both fail with the logic as it was.
Cold start at every N in the model rose by at most 0.07 us.

## Model rows before and after

Hand runs of `rinft_model` (cold at N = 14 to 18, bandwidth, ramp) on the parameter files of the
CI run of commit dcd5afb, before and after both changes above:

| figure | typical | slow | fast |
|---|---|---|---|
| `ramp_lock_losses` | 3 / 0 | 11 / 0 | 6 / 0 |
| `ramp_carries` | 11 / 11 | 16 / 16 | 9 / 9 |
| `ramp_t1t0_ps` | 4.05 / 4.00 | 4.91 / 4.85 | 3.32 / 3.28 |
| `lock_us`, worst N | 10.70 / 10.77 | 10.76 / 10.81 | 9.58 / 9.65 |
| `track_bw_mhz` | 0.117 / 0.117 | 0.139 / 0.139 | 0.282 / 0.282 |

`jitter_ps` at the typical corner went from 0.408 to 0.407 ps.

The model bench itself (`signoff sim signoff/rinft.toml model --corner tt`, then `slow` and
`fast`, with both changes) wrote the same parameter files as that CI run and gave 0 losses of
lock through the ramp at all three corners, with the figures of the right-hand columns above.

## Reference watch during bias settle

**Failure.** In two transistor runs of the two-run form at the fast corner (`fast-p3s`,
`fast-g12`), the sequencer went to reference lost in bias settle, about 70 ns after `en`. The
ring was starting at 0.15 to 0.2 V of swing, and `div_half` gave six short cycles in 5 ns, then
none for 10 ns. The watch was already on, so those six cycles with no `clk_ctl` edge among them
read as an outage.

**Fix.** `watch` now rises when bias settle ends, so `ref_watch` counts only once the ring runs at
its full swing. The unit case `startup_burst_in_bias_settle` drives eight short `div_half`
cycles 20 ns after `en` and fails with the old sequencer. The transistor runs were not repeated.

## Start fields of the register port

A testbench or a bring-up script can now set the whole start through the register port, so
nothing has to be deposited into the logic. The new fields are:

| register | field | bits | reset | function |
|---|---|---|---|---|
| `ctrl` (0x0) | `dcdl_manual` | 11 | 0 | a manual start loads the written DCDL code instead of searching |
| `ctrl` (0x0) | `free_run` | 12 | 0 | `inject` held low in every state |
| `fine` (0x3) | DCDL code {coarse, fine} | 14:6 | 0x110 | written in manual mode only |
| `startcfg` (0x6) | bias-settle count | 7:0 | 8 | logic cycles, 0 counts as 1 |
| `startcfg` (0x6) | pull-in count | 15:8 | 16 | logic cycles, 0 counts as 1 |

The architecture puts the bias-settle count in `lockcfg`, but its two 7-bit thresholds leave no
room for an 8-bit count, so both start counts went to a new register at 0x6. The parameters
`BIAS_SETTLE_CYCLES` and `PULL_IN_CYCLES` now give only the reset values of `startcfg`, so they
must lie within 1 to 255. `ALIGN_CYCLES` stays a parameter.

- With `dcdl_manual`, `tic_ctrl` takes the written code at the edge where its start rises and
  sets done at once. The next cycle is a calibration cycle (`arm_t1` low), so the first T1
  decision comes two logic cycles after the load, and the sequencer leaves the DCDL state after
  two cycles.
- The DCDL field of 0x3 still reads the comparator's code, not the written one. The written
  code shows there from the load until the first calibration step moves it.
- `free_run` gates the `inject` flop, so the pin stays free of glitches and drops one logic
  cycle after the write. Everything else runs, so the comparator keeps calibrating on the free
  period and the tracker follows the T1 decisions unless gear override 2 freezes the codes. An
  open-loop run therefore sets both.
- In manual mode, a write to 0x3 while the tracker runs moves its fine code to the written value
  at the next edge, frozen or not, which gives a fine step for a step response. Medium code,
  gear and fraction are kept and a T1 decision at that edge is dropped. The DCDL part of such a
  write is dropped as well, so the code stored for the next start survives the step.

- Gear override 3 starts the tracker in single fine steps instead of the medium gear and holds
  it there, as override 1 does. A start written near lock then takes single steps from its
  first decision. The first two-run transistor run at the fast corner (loop bench note, run
  fast2) started with override 1, and its first decision stepped the medium code and swung
  T1 - T0 from +1.7 to -15 ps.

The synthesis check (`tests/rtl/synth_check.sh`) went from 2247 to 2344 cells on the typical
library (34753 to 37019 um²), 28 of them new flops (346 to 374), and found no latch.
