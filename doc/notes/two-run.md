# Two-run form of the loop bench

This note records the earlier two-run form (`benches/loop/two_run.py`), whose wrapper deposited
the logic state through hierarchical references. It was replaced by the one loop bench with its
start written through the register port (the loop bench note); its runs stay here for the record.

The whole transistor loop at one corner, with the product's sequence from the supply ramp to
the dither, simulates 850 to 950 ns at 8 to 10 s of CPU a ns. That is over the 30 minutes a
corner that the specification allows the whole loop, so two runs can take its place there
(`benches/loop/two_run.py`, `make loop-two-run CORNER=... BUILD=...`):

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
beside it as `params.out`) and 0 otherwise, for instance for the sample parameters in
`tests/cases/model`.

`rinft_model PARAMS cold 16` locks at every temperature point of the file, and the codes and
DCDL code at the corner's temperature (27 C typical, 125 C slow, -40 C fast) are taken. When the
model does not lock, the bench prints `settle_locked = 0` and `locked = 0` and runs no
transistors, since there is no start.

The model's T1 decisions balance at T1 - T0 = `comparator_offset_ps` + `injection_extra_ps`,
not at the comparator offset alone. The DCDL stores T0 from the forced edge, which is one free
period plus the lengthening after injection, while T1 - T0 is counted against the free period.
The start codes are therefore the settled codes with the fine code lowered by

    units = round((8 ps - comparator_offset_ps - injection_extra_ps) / (N fine_step_ps))

When the fine code would leave the DAC, one medium code is borrowed at the model's
medium-to-fine ratio, so the walk never carries. On the current parameter files the
lengthening is 0.41 ps at the slow corner and 0.13 ps at the fast corner (0.23 ps at the typical
corner), a fraction of one fine unit (0.65 to 0.70 ps of T1 - T0).

The model's DCDL is linear in its codes, fitted at codes 0.0, 15.0 and the two ends of one
coarse code. Near 312 ps it misses the transistor DCDL's code by about ten codes (slow: 89
against 99, fast: 315 against 325). The transistor run therefore starts from the code that the
model bench's comparator run stores for T0 at the corner (`stored_code` in that bench's
printout), and the model walk from the model's own code.

## Transistor run

The deck is the loop bench's own (`loop_deck.deck()`): supply ramp from zero over 2 ns,
reference through 50 ohm, power-on reset to 25 ns, rinft_ctrl in d_cosim inside the wrapper
`loop_ctrl.sv`. The wrapper reads `preload.txt` from the run folder and deposits the logic
state through hierarchical references, 1 ps after the clock edge at which the sequence reaches
each state. Nothing is added to the product RTL, and without the file the wrapper runs as
before. The bench adds `div_half`, `load` and `inject` to the deck's waveform listing, so a
run that stops early still shows the dividers.

| moment | deposited |
|---|---|
| reset release | ctrl (enable, N = 16, manual, gear override 1, short lock window), the start codes, sequencer in bias settle for `bias_cycles` |
| phase alignment | alignment count `align_cycles` |
| pull-in | pull-in count `pull_in_cycles` |
| DCDL search | acquisition: DCDL code with a calibration cycle first, tracker running from the start codes in the chosen gear and step |

Bias settle lasts 12 logic cycles and alignment 4. The ring starts within 5 ns of `en`, but the
tail currents of the present bias slew for about 100 ns: in runs `slow-b16` and `fast-p3s` the
ring period rose by about 1.4 ps a ns until 130 ns (67 ns after `en`), and at the slow corner it
reached 309.16 ps at 180 ns and 309.75 ps at 195 ns, within about 0.2 ps of where it settles.
With the earlier 3 cycles the first select pulse met a ring some 20 ps a period short of its
settled period. The pull-in (6 cycles) injects for ten reference cycles. The DCDL search and
the medium gear are skipped, and these are what make the whole loop long.

The walk starts in the gear and step with which the settling model, replaying this very start
(`rinft_model walk`), reaches its first single-step reversal soonest: single steps, or halving
steps from 2, 4 or 8 units. The largest step is not always the fastest, because the stored T0
dithers over one DCDL step and an early overshoot then costs several steps back. Without a
model walk the halving gear at a step of 4 is taken. Gear override 1 then holds single fine
steps through the dither, so the dither is one fine step of the DAC and not the F = 5 fraction,
which would leave the code still for 16 decisions. The wrapper ends the run ten logic cycles
after the first single-step reversal.

The deck runs with KLU (`.option klu`, through a header file in the run folder that includes
the corner's header) and second-order Gear integration (`.option method=gear maxord=2`);
`--solver sparse` and `--method trap` choose ngspice's defaults instead. With trapezoidal
integration the slow corner's transient stops at the first select pulse (see below). When
ngspice stops a failed transient, the bench reports the solver's own reason and time even
where ngspice exits 0.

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
every run against the cases `tests/cases/loop/two_run*` (DCDL code search, the model's trip
point, start codes, the walk check on a right and a wrong-signed walk, the model's reversal
time, and garbled inputs) and against short texts in the script (the solver's reason in a log,
the added listing columns).

## Runs

All hand runs at N = 16 on the circuits of commit d93fb2a, which are the product's (no bias or
DAC redesign). Runs named `*-p3` and `*-p3s` built the logic from the working tree of 02:50 to
03:05, whose tracker, sequencer and lock detector carried uncommitted changes; the other runs
built everything from a copy of d93fb2a with only `two_run.py` changed. Times are ngspice's own
elapsed seconds; the machine ran about nine jobs on eight cores, so CPU time was about 0.9 of
them.

Parameter files (`p3`): the model bench's block runs under `signoff sim` at commit 66d811b,
whose circuits, model and benches are those of d93fb2a, in the clone `ci2`
(`check.model.slow`, 741 s CPU, and `check.model.fast`, 792 s CPU). They were copied with their
printouts, so `params_from_blocks = 1` and the stored DCDL codes come from them.

| run | corner | what | result |
|---|---|---|---|
| `slow-p3` | slow | two-run bench, KLU, trapezoidal, bias settle 3 cycles | settling run locked (band 0, medium 44, fine 24, DCDL 89, 10.72 us); start band 0, medium 44, fine 14, DCDL 99, halving from 4; stopped at 133.74 ns as the first select pulse rose (759 s) |
| `slow-p3s` | slow | the same with the default solver | stopped at 133.74 ns, the same step (793 s) |
| `fast-p3` | fast | two-run bench, KLU, trapezoidal, bias settle 3 cycles | settling run locked (band 7, medium 71, fine 13, DCDL 315, 9.38 us); start band 7, medium 71, fine 2, DCDL 325, halving from 2; stopped at 86.75 ns while the ring was starting (377 s) |
| `fast-p3s` | fast | the same with the default solver (start fine 3 from the changed logic) | passed 86.75 ns; the sequencer went to reference lost (state 10) at about 122.8 ns, in alignment, and the wrapper ended the run at 133.1 ns (895 s) |
| `slow-b16` | slow | two-run bench, KLU, trapezoidal, bias settle 16 cycles | ring settled to 309.75 ps by 195 ns; stopped at 259.30 ns as the first select pulse rose (1657 s) |
| `fast-b16s` | fast | two-run bench, default solver, trapezoidal, bias settle 16 cycles | stopped at 86.12 ns while the ring was starting (414 s) |
| `slow-diag` | slow | deck of `slow-p3` with every node saved from 125 ns | stopped at 133.74 ns |
| `fast-diag` | fast | deck of `fast-p3` with every node saved from 80 ns | stopped at 86.75 ns |
| `slow-selft` | slow | deck of `slow-p3`, self-heating off in the four npn of `outbuf` (diagnostic) | stopped at 129.16 ns, now naming `xtop.xe2_conv.xfollower_n` (697 s) |
| `slow-noheat` | slow | deck of `slow-p3`, self-heating off in every npn (diagnostic) | stopped at 133.61 ns as the first select pulse rose, with no NaN message, naming `xtop.xbias.xq1` (745 s) |
| `slow-gear` | slow | deck of `slow-p3` with Gear integration | ran through the first select pulse; stopped by hand at about 155 ns in the pull-in to free the CPU |
| `slow-g12` | slow | two-run bench, KLU, Gear, bias settle 12 cycles, start by hand (below) | ran through the first select pulse (about 223 ns) and the pull-in; acquisition from 263 ns; stopped by hand at 308.4 ns for the deadline (about 48 minutes) |
| `fast-g12` | fast | two-run bench, KLU, Gear, bias settle 12 cycles, start from the settling run (band 7, medium 71, fine 2, DCDL 325) | ran through 86.75 ns; the sequencer went to reference lost at the clock edge of 122.64 ns, in bias settle, and the wrapper ended the run at 133.1 ns (1003 s) |

`slow-g12` starts from band 0, medium 46, fine 4 and DCDL code 99 instead of the settling
run's band 0, medium 44, fine 14. `slow-b16` showed the ring settling near 309.95 ps at medium
44 and fine 14, where the settling model puts 311.97 ps, so its start would have been near
T1 - T0 = +40 ps. Two medium codes up and ten fine codes down (+2.42 and -0.41 ps by the
model's steps) aim at 311.96 ps, T1 - T0 = +8 ps. The balance code is still found by the walk;
nothing is interpolated. Its model comparison replays the same start.

Earlier runs on other circuits, kept for the record: `params_slow` and `params_fast` (block runs
while `dac_medium` was being redrawn, no medium step), `fast1` (settling run on `params_fast`,
calibration failed), `slow1` and `slow2` (transistor runs with two bias redesigns that are not
in the product, stopped at 134.70 and 129.75 ns as the first select pulse rose).

In `slow-g12` T1 - T0 over the pull-in and the first acquisition cycles (217 to 297 ns, codes
still at the start) was +5.0 to +6.3 ps, each reference cycle counted 16 ring periods except
two (237.5 and 272.5 ns) that counted 17, and the DCDL's calibration cycle moved the stored
code from 99 to 97. The first fine step, at about 297 ns, went down by 4 (fine 4 to 0) with
T1 - T0 at +5.2 ps. Whether that is the right sign depends on the transistors' own trip
point, which only the dither shows; the run was stopped before it. No transistor run at the
slow or fast corner reached the dither, so there are no `t1_t0`, `spur`, `select_width`,
`select_cover` or `model_error_pct` figures from the two-run form.

### Runs with the current logic

These runs use the logic with the reference watch started after bias settle and the tracker
changes of the logic notes, on the circuits of commit 58e76f9 (those of d93fb2a). Their
parameter files come from `signoff sim` of the model bench at each corner on commit e89887a
(stored DCDL codes 196, 99 and 325 at tt, slow and fast), given with `--params`, so
`params_from_blocks = 1`. Each ran beside about eight other simulations, and from 11:30 UTC
at the lowest priority beside CI.

| run | corner | what | result |
|---|---|---|---|
| `tr_tt` | tt | bench's own start: settled band 3, medium 60, fine 28, DCDL 186; start fine 16 (12 units down), DCDL 196, halving from 2, model walk 195 ns to its first reversal | through bias settle, alignment and pull-in; acquisition from 258 ns; the halving steps ran fine 16 down to 0 and carried at about 460 ns to medium 59, fine 32; single steps down after that, fine 19 at 757 ns; ended at its 800 ns limit without a reversal (7630 s of CPU, two reference cycles with a wrong count) |
| `tr_slow` | slow | hand start of `slow-g12` (band 0, medium 46, fine 4, DCDL 99), halving from 4 | acquisition from 263 ns; fine 4 to 0 at 302 ns, carry at 333 ns to medium 45, fine 32, then single steps down, fine 13 at 752 ns; ended at 800 ns without a reversal (7387 s of CPU, four reference cycles with a wrong count) |
| `tr_tt_xmu` | tt | the deck of `tr_tt` (circuits of commit 4f024f5) with damped trapezoidal integration (`xmu=0.45`) in place of Gear, ngspice alone | from the same start the halving steps went up: fine 16 to 18 at the first decision, 38 at 507 ns and 63 at 757 ns, the opposite way to `tr_tt`, and carried up at 788 ns to medium 61, fine 32, without a reversal (ended at 800 ns) |
| `tr_fast` | fast | bench's own start (band 7, medium 71, fine 3, DCDL 325), KLU | stopped at 86.45 ns while the ring started, NaN in the self-heating of `xoutbuf.xq4`, then a singular matrix |
| `tr_fast2` | fast | the same with the default solver | passed the start-up and the clock edge at which `fast-g12` had gone to reference lost (the watch now waits for bias settle); acquisition from 263 ns, halving from 2, fine 3 to 0, carry at 352.8 ns to medium 70, fine 32; stopped by hand at about 360 ns to free the machine for CI |

Every walk with Gear integration ran down through a carry: the transistors' trip point lies
below the start at every corner, farther than the +8 ps that the start aims at. Single steps after a carry
come every 20 to 25 ns, so a walk of this length cannot fit the loop bench's time. The cause is
not settled. One candidate is the integration method: at the bench's 12.5 ps step, second-order
Gear lengthens the open-loop ring period by 5.5 ps at the typical corner (the power note),
about 2.5 times the error of the trapezoidal rule at that step, while the ring runs of the model
bench, from which the start is computed, integrate with the trapezoidal rule at a fiftieth of
the period (about 0.6 ps of error at the typical corner). A period 4.9 ps longer at the same
codes moves T1 - T0 by about 80 ps at N = 16, several medium steps of walk. `slow-g12` and
`tr_slow` start from codes set by hand from a Gear run, not from the model. `tr_tt_xmu`, whose
walk from the same start went the other way, over more than 47 fine units, supports this. It
reached no reversal either, so the trip point under damped trapezoidal integration is not
known, and the start lies far from it with either method: the model's start needs the
transistor deck's own integration, or a short open-loop measurement of that deck at the start
codes. At the slow
corner damped trapezoidal integration stopped the first form at its first select pulses, so
it is not yet a choice there.

## Failures met

**Trapezoidal integration fails at the slow corner's first select pulse.** Every slow run with
trapezoidal integration stops at the step where `sel` crosses zero on the first pulse: 133.74 ns
in `slow-p3` with KLU and in `slow-p3s` with the default solver, 259.30 ns in `slow-b16` with
settled tails, 133.61 ns in `slow-noheat` with self-heating off in every npn, and in `slow1`
and `slow2` with two other bias designs. ngspice cuts the step by factors of eight down to
1.6e-23 s and gives up. With self-heating on it first prints "The temperature limiting
function received NaN" and names `xtop.xoutbuf.xq4`; with self-heating off in `outbuf` alone it
names `xtop.xe2_conv.xfollower_n`, and with self-heating off everywhere `xtop.xbias.xq1`, with
no NaN message. Those are the last npn of the netlist, the last npn with self-heating before
`outbuf`, and the first npn of the netlist: the name follows ngspice's device order and does
not locate the fault. In `slow-diag` nothing is out of range at the last accepted point (largest
self-heating rise 16 K in the ring's tail npn, largest VCE 1.5 V, no NaN); the fastest nodes are
the multiplexer's select pair and reference tail (19 V/ns), which is the pulse itself. The same
deck with second-order Gear integration (`slow-gear`) runs through the pulse. The cause is the
solver's integration method at that event, not a device running away and not self-heating, so
the bench now integrates with Gear.

Two circuit observations from `slow-diag` stand apart from the failure: the output buffer's
cascodes (`xq3`, `xq4`) reach a forward VBC of 0.54 V and a VCE of 0.26 V on every swing at the
slow corner, and the multiplexer's reference pair a VCE of 0.11 V while its tail is off.

**The fast corner's start-up.** With trapezoidal integration `fast-p3` (KLU) stops at 86.75 ns
and `fast-b16s` (default solver, one fine unit lower) at 86.12 ns, 23 ns after `en`, with the
same messages, while `fast-p3s` (default solver, fine 3, another logic build) runs through. In
`fast-diag` no npn is near a limit at the last accepted point (the largest forward VBC is 0.32 V
in the ring, `outbuf` is quiet) and the fastest nodes move at 8 V/ns. With Gear integration `fast-g12` runs through the same start.

**The start is not at +8 ps.** The settling model, whose medium step was fitted between
medium 60 and 68, puts the settling run's start codes at 311.97 ps at the slow corner.
`slow-b16` settled near 309.9 ps there (309.75 ps at 195 ns), so its start would have been
near T1 - T0 = +40 ps. The hand start of `slow-g12`, two medium codes up and ten fine codes
down, was aimed at 311.96 ps by the model's steps and reached 314.26 ps at 195 ns, still
rising by 0.2 ps in 5 ns: 4.5 ps more than medium 44, or about 2.4 ps a medium code near
medium 45, twice the 1.21 ps that the model bench measures near mid-code. So that start sits
near T1 - T0 = -30 ps. A start at +8 ps needs the medium step where the settled codes lie, or
the transistor ring's period at the start codes, and neither is in the parameter file. The
model walk from +40 ps in halving steps of 4 takes 535 ns to its first single-step reversal,
against 135 ns from +8 ps. The ring bench's 2.9 ns transients in the model bench still drift
by 0.1 ps a period at their end as well.

**Reference lost at the fast corner.** In `fast-p3s` (bias settle 3 cycles, alignment) and in
`fast-g12` (bias settle 12 cycles, still in bias settle) the sequencer went to reference lost
at the same clock edge, 122.64 ns, about 70 ns after `en`, and the wrapper ended both runs. The
logic's two clock-domain flops put the rise of `ref_watch`'s flag between 102.6 and 112.6 ns.
`clk_ctl` is clean there (edges every 5.0 ns, 50 % duty). In `fast-g12`, whose listing carries
`div_half`, the ring started at 65 ns with 0.15 to 0.2 V of swing and `div_half` rose six times
between the clock edges at 72.64 and 77.67 ns (0.8 to 1.1 ns apart, about four ring periods
instead of eight to ten), then not at all from 77.4 to 87.2 ns, then every 1.7 to 1.9 ns, as the
prescaler should. The regular part cannot give four quiet `div_half` cycles between two clock
edges, so what set the flag is not found yet; the prescaler's behaviour while the ring swing is
still small is the first suspect, and `ref_watch` watches from bias settle on, before the ring
has started. The slow corner never showed it.

## CPU time and CI

No run reached the dither, so the form's whole time is estimated. With Gear integration the
deck took about 8 to 10 s of elapsed time a simulated ns on the loaded machine (`slow-g12`:
308 ns in about 48 minutes), against 5.7 to 6.4 s with trapezoidal integration. With bias
settle of 12 cycles the acquisition starts at 263 ns, and the model's walk from +8 ps adds
135 ns (slow) to 235 ns (fast), then 100 ns of dither: 500 to 600 ns, about 70 to 95 CPU
minutes, plus 12 to 13 minutes of block runs for the parameter file. That is at or over the
`loop` bench's limit of 100 minutes before any start error, so the form cannot serve as the
loop bench at slow or fast in CI as it stands. Tails that settle within a few ns (the bias
redesign) would save most of the 120 ns of bias settle, and a start within a few ps of the
trip point most of the walk.
