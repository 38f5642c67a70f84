# Closing the loop

The loop was closed three times: first with event models of every block around the real logic,
then in ngspice with behavioural stand-ins, then swapping the stand-ins for transistors. The
notes below are the failures met on the way, each with its cause and fix. Run names (full1,
loop2/slow, var/A and so on) are working runs of `benches/loop/run.py` or of decks it wrote,
at the typical corner unless named otherwise, all on the schematic netlists with no layout
extracted; their waveforms are not kept in the repository.

## Order

1. Event models in Icarus (`benches/behavioural/loop_tb.sv`, `make loop-behavioural`): ring,
   dividers and comparator as timed Verilog around `loop_logic`, `tic_ctrl` and `tracker`. The
   DCDL search, the medium gear and the fine gear run as intended and the loop settles within
   0.4 ps of T1 = T0.
2. ngspice with every cell behavioural (`circuits/behavioural/`): B-source ring stages,
   XSPICE prescaler, counter, edge selector and detector, and the logic in d_cosim.
3. The ring, bias, DACs, receiver, buffer and converters on transistors, the timing cells still
   behavioural.
4. Every cell on transistors (`benches/loop/run.py`).

## Failures and fixes

**Select pulse stretched after an early injected edge (event models).** The two select flops
sampled a one-period token that ended at e(N). When the reference pulled e(N) early, the token
ended before the second flop's clock edge, so the pulse lasted a whole period longer and the
output fell late, undoing most of the correction. Fix: both flops sample a level that rises at
e(N-1) and stays high for several periods. The transistor `edge_sel` takes the same approach
with its own count.

**First select pulse far from the reference edge (event models).** The counter is released by
the logic almost a nanosecond after a reference edge, so the first pulse landed up to 1.8 ns
from the next reference edge and injection needed some 25 reference cycles to pull the phase
in. With the transistor counter and edge selector the first pulse lands about 2.3 ns after the
edge. Phase alignment proper comes with the sequencer; see the next note for what the bench
does until then.

**DCDL search during the pull-in (transistors, run full1).** The search started with injection
and ran while the select pulse was still being pulled in, by about 120 ps a reference cycle,
from 2.3 ns after the reference edge. Until the edge lies inside the pulse, the pulse forces
the ring to the reference level, and the two periods after the forced edge came out 80 and
100 ps short (235 and 218 ps against 316 ps). The search stored such a period as T0. Once the
phase was in, every T0 and T1 comparison read long, the medium gear stepped the ring slower,
away from lock, from code 62 to 74, and the meas loop figure ended at 83 ps. Cause: the claim
that the search sees only free periods was wrong; T0 is the period just after the forced edge.
Fix: the search waits twelve logic cycles after injection starts (`PULL_CYCLES` in the bench),
which covers the pull-in at the typical corner.

**Presets from open-loop runs without the timing cells (transistors, run full1).** The
open-loop runs that find the presets left out the prescaler, counter and edge selector to save
time. The prescaler and the edge selector's clock buffer load the ring's fourth tap, and the
closed loop ran 5.7 ps a period slower than the open-loop runs had found (316.2 against
310.5 ps at band 3, medium 62, fine 24), a start 91 ps of T1 - T0 from the aim. Fix: the
open-loop runs take the whole deck with injection held off.

**Operating point of the whole deck at the slow and fast corners (transistors).** With the
hints as `.nodeset`, gmin and source stepping still failed at the slow and fast corners, and at
the typical corner the run stopped at 14.7 ns, at the first select pulse, with the time step
too small (runs loop2/fast, loop2/slow, var/D). At the slow corner even the first deck of the
hints, with behavioural timing cells, failed: its transistor output buffer, a 2.5 mA tail
mirrored 50 to 1, sent the npn self-heating to NaN in the first Newton steps (the deck passed
with only the buffer behavioural, var/Bo, and failed with the receiver, converters, halver,
bias or ring behavioural instead, var/Ba to var/Be). Fix: the output buffer joins the cells
that the hints solve alone, and the hints go in as `.ic`, so the operating point is solved
with those nodes held and the transient releases them (run var/A passes the instant where
var/D stopped; loop5/slow solves its operating point).

**Hint deck of one cell lost its netlist under signoff (bench).** The deck that solves one
timing cell alone left out every include whose path held the word rinft, meant for the top
level `rinft.sp`; signoff's cell netlist lies in a folder of that name, so the cell was
missing and its operating point failed in CI. Fix: the filter compares the file name.

**Medium steps that settle too slowly (transistors, run guess).** With the search
after the pull-in, the DCDL stores the right period and the comparator decides right to about
1 ps: at steady codes the interval that reaches the detector in T1 cycles, less that of T0
cycles, is T1 - T0 + 1.2 ps, from the edge selector's own skew between the two modes and the
injection's lengthening of the period after the forced edge by 1.3 ps. But the free period
settles over some 10 ns after a medium step (313.4 to 311.8 ps for code 60 to 59), because the
gates of the tuning mirrors in `bias` (the `itune` and `pdp` lines, about 3 and 6 pF) are
driven by diodes of under 1 mS. The tracker applies a decision one logic cycle after it
samples it, and the next T1 comparison comes 4.4 ns after the step, so the medium gear saw
code 59 before it had settled and stepped once more, to 58, 24 ps past lock. The fine gear then
walks back at 0.58 ps a decision, some 40 decisions or 800 ns, longer than the bench runs.
Fix: the tracker ignores the T1 decision that follows each medium step (`SETTLE_DECISIONS` =
1), so the decision it acts on comes 24 ns after the step. In the CI run of commit fb0b816 the
medium gear then stopped on the right code and the loop locked at the typical corner (largest
|T1 - T0| 6.87 ps over tracking, last 2.33 ps) and at the fast corner (7.96 and 3.29 ps).
Faster tuning mirrors (shorter devices on `itune` and `pdp`) would also shorten the fine gear's
own lag; they are not tried yet.

**Operating point of edge_sel alone at the slow corner (transistors, still open).** At 125 C
the hint deck that solves `edge_sel` alone fails (npn self-heating NaN in the first Newton
steps, then gmin and source stepping fail) at some codes (band 0, medium 43, fine 47 in run
loop5/slow and in the CI run of fb0b816), so the closed loop does not start at the slow
corner. Not mended yet; a start from a supply ramp, as the `div` bench does, is the next try.

**Behavioural ring barely injectable.** First-order B-source stages with a soft tanh swung only
part of the rail, so a forced edge was undone by the stages behind it. The behavioural ring
then served only to check the sequence; injection was judged on the transistor ring.

**ngspice renamed a supply node.** On an instance line of more than about 90 nodes, ngspice 45
replaces a node whose name equals a `.param` (the corner header defines `vcc` and `vdd`) by a new
node `{vdd}` that is connected to nothing. The DAC and top-level lines are that long. Fix: the
top level and the bench call the supply nets `vcc_rail` and `vdd_rail`.

**One d_cosim instance a deck.** A second d_cosim instance of any kind crashes ngspice 45, and
Verilator libraries take no port wider than 64 bits. Fix: the logic is the only d_cosim
instance; the behavioural timing cells are XSPICE primitives.

**Tuning currents started from zero.** ngspice solves the operating point before d_cosim has
run the logic, so the bias and DACs started from all-zero codes with `en` low and needed close
to 100 ns to settle. The open-loop periods were 5% off. Fix: until 1 ns the bench holds the
logic nets at the logic's reset values (presets on the DACs, counter held, `en` high), which
the logic itself drives from then on.

**Operating point failed with the transistor edge selector.** The first Newton steps from the
default start drive an npn through self-heating to NaN, and gmin and source stepping then
fail. Fix: the bench first solves the deck with behavioural timing cells, then each timing cell
alone with its inputs at the values found, and passes both as hints to the whole deck. See
"Operating point of the whole deck" above for why the hints became `.ic`.

## Supply-ramp start with rinft_ctrl

The new form of the loop bench runs the product logic (`make lock-ctrl`). It has not locked
yet, so CI still runs the first form. `benches/loop/loop_ctrl.sv` wraps `rinft_ctrl` for
d_cosim, writes its registers from `writes.txt` in the run folder and watches the run, and
`benches/loop/run.py` starts the whole deck from a supply ramp with `uic` (both supplies from
0 V over 2 ns, power-on reset released at 25 ns). The logic outputs reach the blocks' own CMOS
inputs through the dac_bridges, with no held values and no operating-point hints. The loop
starts in manual mode from preset codes:

| cycle after reset | address | data | meaning |
|---|---|---|---|
| 3 | 0x0 | 0x00a1 | enable, N = 16, manual |
| 4 | 0x2 | band, medium | preset codes |
| 5 | 0x3 | fine | preset code |
| 6 | 0x0 | 0x00e1 | as above, with start |

The sequencer then runs bias settle, phase alignment, pull-in, the DCDL search and
acquisition. The wrapper ends the run (`stop when` in the deck) ten logic cycles after the
first reversal of the fine code at single steps, and aborts it as soon as the loop cannot
lock: sequencer state failed or reference lost, no `div_half` edge in a logic cycle once the
ring should run, the medium code ten codes from its preset, or no dither within 130 logic
cycles. The figures are taken over the cycles after the first single-step reversal
(`rinft_meas loop --gate dither`), and the start error is the mean T1 - T0 of the cycles of
the DCDL search, when injection has pulled the phase in and the codes are still the presets.
The first form with hints (`first_loop.py`, `first_deck.py`, and `loop_logic.sv` with its own
copy of the first loop's tracker, which ignores one decision after a medium step) stays the
bench that CI runs. The counter with the retimed load was taken out again, so the first form's
behavioural counter still matches the transistor one.

The model replays the same start (`rinft_model PARAMS replay FILE`, from the parameter file of
the model bench's own block runs, which run beside the closed loop). `model_error_pct` is the
error of the model's time from the start write to the first reversal at single fine steps,
relative to the transistors' time (`rinft_meas agree`); the rms difference of T1 - T0 cycle by
cycle over that time is printed beside it. Under `make lock`, without signoff's corner files,
the block runs cannot be made and the comparison is left out.

The whole run costs about 4.4 s of CPU a simulated ns before `en` rises, while only the bias,
the reference path and the logic run, and 8 to 9.5 s a ns after (runs t2 and s3, with the
machine fully loaded). Device evaluation takes about 80% of it (664 of 836 s in run d1), the
factorisation and solution the rest, so the solver can win little.

The model replays run t2's start (+8.2 ps at band 3, medium 60, fine 32) with the parameter
file of the typical model bench in the CI run of commit dcd5afb, with the product's counts
(bias settle 8, phase alignment 4, pull-in 16 logic cycles, then a DCDL search of 10), and puts
the first single-step reversal 945 ns after the start write. The medium gear steps to 62, the
halving steps end at fine 0 and carry back to medium 61 with fine 32, and the single steps after
the carry then take 17 decisions of 20 ns. Starts one and two medium codes lower give 965 and
1005 ns. A whole typical run is therefore about 1.15 us, some 160 minutes of CPU, far over the
bench's 100 minutes; the single steps after the carry are about 40% of it.

Failures met on the way:

- **The compiled logic did not load (bench).** ngspice lowercases the path given in d_cosim's
  `sim_args`, so a run folder with a capital letter left d_cosim without its logic. ngspice
  only warned (mismatched input and output counts) and ran on with every logic output
  undefined. Fix: the deck names `loop_ctrl.vvp` relative to its working folder, which holds a
  copy, and `run.py` kills the run on either warning.
- **Logic clock glitches during the ramp (transistors, short runs at tt and slow).** Before
  the reference receiver is biased, `clk_ctl` toggles every 1.3 to 3 ns from the halver
  starting up; it is a clean 100 MHz from about 20 ns at both corners. Fix: the power-on
  reset is held until 25 ns.
- **`medium` is a SystemVerilog keyword (bench).** It names a charge strength, so the
  wrapper calls its decoded codes `medium_code` and `fine_code`.
- **A run that ngspice stops was resumed (bench, run c1).** The deck writes its waveform at
  checkpoints every 100 ns and resumes after each. When ngspice gave up on a time step, the
  loop resumed too, and ngspice started the transient again from zero with the logic already
  spent. Fix: only a stop at a checkpoint resumes, and `run.py` prints ngspice's own reason.
- **Output buffer npn to NaN when `en` rises (transistors, tt, run c1).** With the bias and
  medium DAC as they stood at 21:48 and 22:00 UTC, the gated tails switching on at the start of
  bias settle sent an npn of `outbuf` (`xq4`) through self-heating to NaN at 119.9 ns, and the
  run stopped with the time step too small. With the bias of 21:20 UTC the same deck passed
  that instant at tt (run a1) and at the slow corner (run s1). Passed to the bias design.

- **KLU stops the run at the first select pulse (solver, runs t1 and s2).** With `.option klu`
  the ramp start is the same as with the default solver (run d1 against t1 over 160 ns: every
  ring and logic clock edge within 0.03 ps, supply currents within 3 uA). It is no faster before
  `en` and 1.3 times faster after (7.2 against 9.3 s a ns). But both KLU runs stopped within 30 ps
  of the first select pulse rising, on NaN in the self-heating of `outbuf`'s cascode `xq4`, at
  tt (244.60 ns) and at the slow corner (249.22 ns), while the default solver ran through that
  instant at tt (run t2). The deck therefore keeps the default solver, and `--solver klu`
  remains for short runs. The two-run form passes KLU in its header, and its slow runs stopped
  on the same device at the first select pulse.
- **`outbuf` cascode in saturation (transistors, slow corner, runs s3 and s3diag).** With the
  default solver the slow run passed the first select pulse and stopped on the second
  (254.11 ns), again on NaN in `xq4` of `outbuf`, and a rerun of the same deck with the buffer's
  nodes saved stopped at the same instant. The cascode bases sit at `vcc`, and at the slow
  corner the load drop is 0.37 V (`clk_p` from 2.37 to 1.99 V), so `xq4` runs with its
  internal base-collector junction forward biased by up to 0.56 V in every ring cycle from
  `en` on, at a self-heating rise of 4.7 K. The edge that the select pulse forces through the
  ring then takes the saturated device's Newton iteration to NaN. A cascode base about 0.4 V
  below `vcc` would keep it out of saturation; `outbuf` is not changed here. The two-run runs
  point elsewhere for the stop itself (Gear integration runs through it), so the saturation
  stands as a circuit finding of its own.
- **Receiver npns over BVCEO during the supply ramp (transistors, runs t2 and s3).** The bench's
  `vce_start_max_v` gave 2.49 V at tt and 2.39 V at slow on `refrx`'s `xq1` and `xq2` while the
  supplies ramp. Not repaired yet.
- **Start error read from the wrong column (bench).** The start error took the sequencer state
  from the fifth column of the T1 - T0 listing, which holds the medium code, so no run had a
  start error and the model replay never ran. Fix: the columns are found by their names in the
  listing's header. For hand runs, `--params` takes the parameter file of a named model bench
  run in place of the block runs that only run under signoff.

Runs of this form, all hand runs of `benches/loop/run.py` on the schematic netlists, N = 16
(none reached the dither in the time there was):

| run | corner | circuits | presets | simulated | CPU | what it showed |
|---|---|---|---|---|---|---|
| s1 | slow | bias of 21:20 UTC | 0, 45, 32 | 260 ns | 2015 s | ramp start with no hints; `en` at 120 ns, ring by 125 ns, period settled to 315.5 ps by 185 ns; power 55.8 mW at the end |
| a1 | tt | bias of 21:20 UTC | 3, 60, 32 | 712 ns when stopped | 6549 s | bias settle at 128 ns, alignment 208 ns, pull-in 248 ns, DCDL search 408 ns, acquisition 518 ns; medium 60 to 57 and reversal; fine 32, 48, then a carry to medium 58, fine 32 (628 ns), then single steps down to 28 at 707 ns with no reversal yet |
| c1 | tt | bias of 21:48, medium DAC of 22:00 UTC | 4, 56, 32 | 120 ns | not kept | NaN in `outbuf` when `en` rose (above) |
| a3 | tt | bias of 22:26 UTC, counter with the retimed load | 4, 64, 32 | 221 ns when stopped | 2307 s | `en` rose without a NaN; the ring ran at 240 ps, then 266 ps at 200 ns, still rising 0.2 ps a ns after 80 ns of bias settle, so these presets start far from lock |
| d1 | tt | committed circuits, tracker that stops a halving step at a fine end | 3, 60, 32 | 160 ns (limit) | 704 s | default solver, the reference for the KLU check; ring at 223 ps at 160 ns, 30 ns after `en` |
| t1 | tt | as d1, KLU | 3, 60, 32 | 244.60 ns | 1292 s | the start as in d1; stopped on NaN in `outbuf` `xq4` at the first select pulse |
| s2 | slow | as d1, KLU | 0, 45, 32 | 249.22 ns | 1262 s | stopped on NaN in `outbuf` `xq4` at the first select pulse |
| s3 | slow | as d1 | 0, 45, 32 | 254.11 ns | 1453 s | passed the first select pulse, stopped on NaN in `outbuf` `xq4` at the second; power 56.3 mW over its last 80 ns |
| s3diag | slow | as d1 | 0, 45, 32 | 254.11 ns | about as s3 | s3's deck with `outbuf`'s nodes saved; stopped at the same instant, `xq4` saturated by up to 0.56 V in every cycle |
| t2 | tt | as d1 | 3, 60, 32 | 808 ns when stopped, waveform to 800 ns | 5963 s | start error +8.2 ps (DCDL search, 22 cycles); bias settle 128 ns, alignment 208 ns, pull-in 248 ns, DCDL search 408 ns, acquisition 518 ns; medium 60, 61, 62, fine 16, 0, carry to medium 61 with fine 32 (612 ns), single steps from 672 ns, fine 25 at 792 ns, no dither yet; power 56.8 mW over 720 to 800 ns |
| s4 | slow | `outbuf` with the cascode fix, logic and loop bench of the working tree at 18:08 UTC, ahead of the last commit | 0, 45, 32 | 249.16 ns | 1273 s | `en` at 133 ns; stopped as the first select pulse rose, on NaN in the self-heating of `outbuf` `xq4`, with no `outbuf` npn above 0.4 V of forward bias |

**Carry out of the first halving step (logic, run a1).** The medium gear reversed at 57, the
acquisition gear stepped the fine code from 32 to 48 and then, with no reversal, to 64, which
carried into medium 58 with fine 32. After a carry the tracker takes single steps until the
next reversal, about 0.5 ps of T1 - T0 and 20 ns a decision, so the acquisition can need some
15 more decisions. The tracker now stops a halving step at the fine end, and only a decision
taken at the end carries (runs d1 to t2). In run t2 the carry still came, one decision later:
fine 16, then 0, then a carry back to medium 61 with fine 32 and single steps down from there.

**Transistors against the model (run t2).** Replayed from t2's start error of +8.2 ps, the
model makes every code change of the acquisition within 0.2 ns of the transistors through
700 ns (medium 61 at 532.5 ns, 62 at 552.5 ns, fine 16, 0, the carry at 612.5 ns and single
steps every 20 ns from 672.5 ns down to fine 25 at 792.5 ns). T1 - T0 of the 28 compared
cycles from 517 to 793 ns differs by 2.8 ps rms. The model's medium step moves T1 - T0 by 19 ps a code where the transistors move
it by 16 ps, so after the carry the transistors sit at -8.3 ps (fine 31) where the model sits
at -10.9 ps. At 0.68 ps a fine step the transistors should then reverse about four steps
(80 ns) sooner than the model's 945 ns after the start write, so `model_agreement` would come
out near 8%. That is an estimate from the trajectory; the run did not reach the dither, and the figure
itself was not measured.

**Phase alignment not checked yet.** The counter's load retimed on the reference came in
after run a1 started. Run a3 has it, but did not reach the pull-in before it had to stop.

## Output buffer cascodes

The cascode bases of `outbuf` sat at `vcc`. Through the collector resistance the internal
base-collector junction of the conducting cascode forward biases by more than the load drop, so
it reached 0.58 V at the slow corner and 0.47 V even at tt on the buffer's own bench, and 0.56 V
in the slow loop run s3diag (R26 of the plan's design review). The input pair cannot take the
slack instead. Its collectors sit one cascode VBE below the cascode base, and its base is the
multiplexer tap, one follower VBE below the ring level, so its forward bias rises volt for volt
as the cascode base comes down. At the slow corner with the old cascodes, a base 0.15 V down
gave 0.43 V on the cascodes and 0.47 V on the input pair.

The buffer now has:

- cascodes of four emitters (`Nx=4`) instead of two, which halves their collector drop and
  lowers their VBE, taking 0.05 V off the input pair;
- cascode bases 0.1 V below `vcc`, from an rppd divider (1.45 and 34.8 kohm, 69 uA) with a
  340 fF MIM capacitor on the base node. At 0.15 V the input pair still reached 0.42 V at the
  slow corner. The divider is no tail, and it draws its current while `en` is low as well;
- a tail of 46 copies of the bias diode instead of 50, so the swing is near 300 mV at tt and
  the slow corner's larger swing stays inside the window.

Figures from `benches/outbuf.sp`, the buffer alone driven through a copy of the multiplexer's
load and follower and loaded with 50 fF a side, run with the corner lines of the loop deck
(`CORNER_LIBS` in `benches/loop/loop_deck.py`) after its title (folders
`/work/runs/outbuf/before_*` and `after_*`). VBC is the largest internal forward bias, VCE the
largest of the buffer's four npn, and the current is that of the buffer's own `vcc` source,
divider included.

| corner | swing, mV | cascode VBC, V | input pair VBC, V | largest VCE, V | current, mA |
|---|---:|---:|---:|---:|---:|
| tt, before | 327 | 0.47 | 0.28 | 1.08 | 2.60 |
| tt, after | 297 | 0.25 | 0.33 | 0.97 | 2.46 |
| slow, before | 397 | 0.58 | 0.33 | 1.03 | 3.04 |
| slow, after | 366 | 0.33 | 0.38 | 0.93 | 2.86 |
| fast, before | 290 | 0.40 | 0.24 | 1.10 | 2.33 |
| fast, after | 262 | 0.20 | 0.30 | 1.00 | 2.23 |

The cascode base sits 108, 117 and 110 mV below `vcc` at tt, slow and fast, the divider's 100 mV
plus the cascodes' base current. The differential 20 to 80 % edge stays at 13 to 16 ps.
Crossings, run the same way: slow MOS and resistors at -40 °C give 227 mV and 0.28 V at most.
Fast MOS and resistors at 125 °C and 2.625 V give 403 mV, 0.39 V on the input pair and 0.37 V on
the cascodes. That crossing needed Gear integration (`/work/runs/outbuf/diag_fasthot`), because
the bench's driver follower stopped the trapezoidal run at 0.17 ns with the old buffer as well.

The swing still grows with temperature, because the tail mirrors the PTAT bias current and the
rppd spread cancels between tail and load. A reference part taken from `vcc` through rppd
flattens it: with 45 % of the diode current from `ibias` and the rest through a 29 kohm resistor
from the cascode base node (`/work/runs/outbuf/exp/mix3_*`), the swing was 306, 306 and 315 mV
at tt, slow and fast, with both junctions at 0.27 and 0.34 V at most. We did not keep it,
because that part would keep the tail running while `en` is low, and `en` must gate every tail
of the buffer. A flat swing needs a CTAT part derived from `ibias`.

The slow loop run s4 (`benches/loop/run.py --corner slow --stop-ns 290 --no-model`, plain
trapezoidal integration, `/work/runs/outbuf/loop_slow`) still stopped at the first select pulse.
`inject` rose at 243.19 ns, and as `sel` rose through -0.03 V at 249.16 ns ngspice printed "The
temperature limiting function received NaN" and then "Timestep too small; time = 2.49162e-07,
timestep = 1.5625e-23: trouble with xtop.xoutbuf.xq4" (1273 s of CPU). None of the four `outbuf`
npn exceeded 0.4 V of forward bias from 25 ns to the stop, while the input pairs of the ring
stages and the multiplexer reached 0.55 V. So the saturated cascode did not cause the stop. That
agrees with the two-run runs, in which the device named follows ngspice's device order, and
`xq4` is the last npn of the netlist.
