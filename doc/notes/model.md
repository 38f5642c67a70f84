# Model bench

The `model` bench measures the blocks at its corner and writes the loop model's parameter
file from those runs, then runs the C++ model around the Verilated logic. Every figure of the
parameter file comes from a short ngspice run of the transistor blocks, on the corner's
header and cell netlist (`$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`), with the ring level
`circuits/ring.sp` included above them. Nothing is taken from another bench, because benches
share no results.

The script is `benches/model/run.py`. Its decks are written by `benches/model/decks.py`, its
measurements are in `benches/model/measure.py`, and their known-answer tests in
`benches/model/test_measure.py` run at the start of every bench run (`make model-bench-test`
runs them alone). Each deck runs in its own folder under `$SIGNOFF_DIR/runs`, two at a time.

## Temperature

The header sets the corner's temperature with `.temp`. Each deck puts its own `.temp` card
after the header, which ngspice takes as the later one, and a B source that reads `temper`
is written with every waveform. The script fails a run whose waveform shows another
temperature. The ring and DCDL runs are made at -40, 27 and 125 C at every corner. The tuning,
detector, injection, receiver and jitter runs are made at the corner's own temperature (27 C
typical, 125 C slow, -40 C fast), since their parameters are single values. The bench prints
the temperature of each group (`temp_c_*`, `block_temp_c`).

## Parameters

| key | run | how |
|---|---|---|
| `period_ps.T` | ring with the real bias core and both DACs, taps loaded as in the `ring` bench, medium 64, fine 32 | one transient a temperature whose band steps from 0 to 7; each band is measured over 3 or more periods after 2 to 2.5 periods of settling |
| `medium_step_ps.T` | the same ring at the band nearest 312.5 ps at 27 C | medium 60 and 68 at fine 32, a transient each, periods from the 5th to the 8th rising edge, difference over 8 codes |
| `fine_step_ps.T` | as above | fine 16 and 48 at medium 64, difference over 32 codes |
| `medium_settle_ns`, `fine_settle_ns` | bias core and DACs into the four real stages held static; one thermometer bit of each DAC switches at its own time (fine 32 to 33 at 2 ns, medium 64 to 65 at 42 ns) | the cross-coupled pair's share of the first stage's tail current is read from the VBE of the two equal diode npn under its pairs; the figure is the time after the step at which the share last leaves a band of 1/e of its change around its final value (the time constant for a first-order response, longer with overshoot) |
| `dcdl_offset_ps.T`, `dcdl_coarse_ps.T`, `dcdl_fine_ps.T` | the extracted `dcdl` and the `bbpd` schematic, fed through the real converters from CML edges, timed as in the `tic` bench | DCDL output less matched-path output (D - F) at codes 0.0, 15.0, C.0 and C.31 at each temperature, where C is the coarse code whose fine range holds 312.5 ps less the detector's offset near its middle at the corner's temperature; the coarse step spans codes 0 to 15, the fine step is that of code C, and the offset puts the line through C.0 and adds the detector's offset, held at its value at the corner's temperature |
| `comparator_offset_ps` | as above, with the detector | the two fine codes whose trip points bracket 312.5 ps are found as the stored T0 dithers between them, each trip point by bisection to 0.1 ps; the figure is the midpoint of the two trip points less 312.5 ps, signed |
| `injection_extra_ps` | ring at the step band with a CML reference edge (300 ohm) and a T/2 select pulse (200 ohm) | a free run gives the multiplexer's ring-input crossing before the 8th output edge; a second run puts the reference edge at that crossing and centres the select pulse on it; the figure is the period after the forced edge less the free period |
| `ring_jitter_fs_per_cycle`, `ring_flicker_corner_hz` | ring at the step band with 20 differential charge kicks of 2 fC into the first stage's outputs, the first after 15 periods and then 2.5 periods apart, 100 steps a period; `.noise` of the first stage at its switching point | see Jitter |
| `reference_floor_dbc` | `refrx` fed by the loop bench's reference source (0.8 V through 50 ohm, 50 ps edges), loaded by a static `ring_mux` | see Jitter |

The detector reads its held decision 0.8 ns after the hold edge, not at the next logic clock
edge; the decision settles within 0.3 ns of the hold edge.

## Jitter

The kicks give the time shift of the output edges for each kick, fitted by least squares over
every edge that lies more than 0.75 periods after a kick, with one offset per stretch between
kicks, a common period and a slow drift of the period. Divided by the kick's charge this is
the impulse sensitivity h(x) in s/C at the kick's phase x in the cycle. The kicks start after
15 periods because the period settles by about 2 ps over the first 5 ns; a fit that started
earlier left kicks at the same phase a picosecond apart. The kick run takes about 5 CPU
minutes at 100 steps a period, with a breakpoint at every corner of the kicks; at 200 steps it
took 10.

`.noise` runs on the ring level opened at the first stage's input, with both inputs at the
cycle's common mode through the noiseless 200 ohm of the stage before. A differential probe
current into the first stage's outputs, oriented as the kicks, refers every device's noise to
the current that the kicks stand for. The noise of devices in `bias`, `dac_medium` and
`dac_fine` that feed every stage is kept apart, because it reaches all four stages at once;
the bias outputs dedicated to one stage count with that stage.

- White noise is the mean over 1 to 10 GHz. The jitter per cycle is
  sqrt(T (4 <h^2> S_local + 16 <h^2> S_shared) / 2), which sums the stages' own noise as
  independent and the shared noise as fully correlated.
- The slow noise is the excess over white at 1 MHz. `.noise` gives no sign for the way a
  source's share of the differential output swaps with the cycle, so it is weighted with
  <|h|>, which bounds its upconversion from above. `ring_flicker_corner_hz` is 1 MHz times
  the ratio of slow to white, so the model's 1/f term matches the estimate at 1 MHz.

The noise at the switching point stands for the whole cycle. There the input pair splits its
tail evenly, so the noise of the tail and of the shared bias reaches the outputs in common
mode only and adds nothing to the differential current: the run at the typical corner finds
no slow noise above white at 1 MHz, and `ring_flicker_corner_hz` comes out 0. The flicker
that the tail and bias noise bring in through the switched parts of the cycle is therefore
not in the estimate, and the jitter figure is low by that part. At points where the input pair
is switched, the operating point of the opened ring did not converge (npn self-heating NaN in
the first Newton steps, then gmin and source stepping fail), with the stage's inputs held
directly and with its outputs held as well (hand runs nz and nz2). The 200 ohm source
resistance cured that at the switching point only; a point-by-point noise was not tried
again. Near the switching point the pair's shot noise is at its largest and h is large, so
the stationary figure is on the high side.

These are estimates from simulated sensitivities and device noise; ngspice has no periodic
noise analysis, and the transient is noiseless.

The reference floor is the receiver's integrated output noise (1 kHz to 20 GHz, with a
noiseless source resistor) over its output slew at the crossing, once a reference period,
referred to 3.2 GHz: L = (2 pi 3.2 GHz sigma_t)^2 / 200 MHz.

Jitter is specified at the typical corner alone, so the slow and fast corners write zero for
the ring's random jitter and its corner, with a comment in the parameter file. There the
figure only sets the detector noise in the bang-bang gain, and zero gives the largest gain,
so the tracking bandwidth is bounded from above. The `jitter` scenario runs at the typical
corner only.

## Model runs

The model is built from `model/` into `$SIGNOFF_DIR/build/model`. It runs `cold N` for N = 14
to 18 (`lock_us` is the worst, `lock_us_nN` each), `bandwidth`, `ramp` and, at the typical
corner, `jitter`, and the bench prints their figures. Any ngspice error, missing waveform,
failed measurement or model error stops the bench with a non-zero exit.

## Problems met

- **Medium DAC cut off its supply.** The first runs found a medium step of 0.0000 to 0.013 ps
  and a tail current that did not move with the medium code. ngspice 45 renames a node that
  shares its name with a parameter (`vdd`) on an instance line of more than about 90 nodes,
  and the medium DAC's line has 131. The decks now feed both DACs from `vdd_dac` through a
  zero-volt source.
- **KLU and the operating point.** KLU ran the ring transients about 30% faster with the same
  waveform, but the tuning deck's operating point failed with it at medium 60 (npn
  self-heating NaN, then gmin and source stepping fail) and converged with the default
  solver. Every deck now keeps the default solver.
- **Stiff inputs at the stage's bases.** `.noise` of the opened ring failed its operating
  point whenever the first stage's inputs were held directly by voltage sources away from
  balance. A 200 ohm source resistance, the output resistance of the stage before, cured it
  at the switching point.
- **Start-up drift in the kick run.** With the first kick after 5 periods, the fitted phase
  steps scattered by about a picosecond between kicks at the same phase, because the period
  was still settling. The kicks now start after 15 periods, and the fit carries a drift term.
- **Operating-point warnings.** A singular matrix met during gmin stepping is printed as a
  warning even when the operating point then converges, so the bench no longer treats it as
  a failure; a run that stops early is caught by its waveform's end time instead.
- **DCDL runs at slow and cold.** The first run with DCDL delays at every temperature (run
  before1_slow, before its rerun) stopped on the -40 C delay runs at codes 0.0, 2.0 and 2.31,
  whose transient operating point failed in a converter's follower, while code 15.0 solved.
  With its switches off, a switched-capacitor unit of the DCDL floats at DC, the failure of
  the tic bench at slow and cold (crossings note). The comparison decks now carry
  `.option rshunt=1e9`, as the tic bench does, and every run then solved at all three corners.
- **Two-word figures of the model.** The bench first read every `name = A B` line of the model
  so that it could take the DCDL codes of `ramp_hot`, and then stopped at the typical corner on
  `jitter_record_c = 27 54.0`, which it took for a jitter figure (first run before1_tt). Only
  the one-word jitter lines are now taken as figures.

## Figures

On the product's netlists with the logic of commit 0f73ecb, `signoff sim signoff/rinft.toml
model --corner C` gives these model figures (runs `h1-model-tt`, `h1-model-slow` and
`h1-model-fast`):

| model figure | tt | slow | fast |
|---|---|---|---|
| `lock_us` (worst N) | 10.773 | 10.813 | 9.653 |
| `track_bw_mhz` | 0.117 | 0.139 | 0.282 |
| `ramp_t1t0_ps` | 4.00 | 4.85 | 3.28 |
| `ramp_lock_losses` | 0 | 0 | 0 |
| `ramp_carries` | 11 | 16 | 9 |
| `jitter_ps` | 0.407 | | |

The tables below are older. They come from the tuning redesign of the bias note, which is not
in the product, and are kept for its parameters.

Typical corner, `signoff sim signoff/rinft.toml model --corner tt` with `MODEL_BENCH_JOBS=2`,
on the schematic netlists as they stood at 22:50 UTC, which held the tuning redesign of the
bias note (steered DAC units, not in the product). The slow and fast corners were not run in
their final form. The README's results table gives the bench's figures on the product's
netlists from the CI run.

| parameter | -40 C | 27 C | 125 C |
|---|---|---|---|
| period, bands 0 to 7 (ps) | 278.3 to 382.5 | 282.8 to 387.0 | 291.5 to 396.4 |
| period at band 2, the step band (ps) | 308.09 | 312.37 | 321.25 |
| medium step (ps) | 1.200 | 1.216 | 1.188 |
| fine step (ps) | 0.0440 | 0.0458 | 0.0472 |

| parameter | typical (27 C) |
|---|---|
| `medium_settle_ns` | 1.27 |
| `fine_settle_ns` | 2.41 |
| `dcdl_fine_ps` | 2.379 |
| `dcdl_coarse_ps` | 25.64 |
| `dcdl_offset_ps` | 123.7 |
| detector offset (cancels) | 25.9 ps |
| `comparator_offset_ps` (trip points -1.56 and +0.82 ps) | -0.37 |
| `injection_extra_ps` (forced edge 0.57 ps early, next period +0.12 ps) | 0.22 |
| `ring_jitter_fs_per_cycle` (h rms 0.79 ps/fC, white 16.3 pA/rtHz) | 320 |
| `ring_flicker_corner_hz` | 0 (see Jitter) |
| `reference_floor_dbc` (1.09 mV rms over 22.2 mV/ps) | -143.2 |

| model figure | typical |
|---|---|
| `lock_us` (worst, N = 18) | 10.84 |
| `lock_us` at N = 14, 15, 16, 17 | 9.38, 9.40, 9.38, 10.82 |
| `track_bw_mhz` | 0.101 |
| `ramp_t1t0_ps` | 6.94 |
| `ramp_lock_losses` | 6 (row missed) |
| `ramp_carries` | 21 |
| `jitter_ps` (ring 0.40, reference 0.03, DAC 0.10, bang-bang 0.18) | 0.45 |

The white jitter of 0.32 ps a cycle is about -85 dBc/Hz at 1 MHz from 3.2 GHz, some 10 dB
above the figure the budget assumed.

CPU at the typical corner was 2210 s: ring 1262, jitter 426, injection 149, receiver 141,
comparator 106, tuning 81, and the model's build and scenarios the rest. That is over the
15 minutes aimed at, mostly in the ring runs, whose DACs hold about 1000 MOS devices.

## Fault

A first patch that gave a redesigned fine DAC's input diode 14 units where the unit ratio needs
29 doubled the fine step and took `ramp_t1t0_ps` from 6.94 to 27.65 ps in a reduced hand run
(`fault/fine_runs`). That DAC never went into the product, so the entry below was written
anew on the product's DAC.

## Fault entry on the product's DAC

The model bench's fault (`tests/faults/fine_input_diode.patch`) sizes the fine DAC's input
diode by unit count, 57 units where matched units need the medium DAC's 114. Every fine unit
then carries twice its current, and the fine range spans about four medium steps. A carry from
either end of the fine range leaves the period 1.0 to 1.4 ps from where it was, which is 16 to
22 ps of T1 - T0 at N = 16, so `ramp_t1_t0` fails.

| corner | fine step, -40 / 27 / 125 C, clean (ps) | patched (ps) | `ramp_t1t0_ps`, clean | patched | losses of lock, clean | patched |
|---|---|---|---|---|---|---|
| typical | 0.0412 / 0.0425 / 0.0435 | 0.0804 / 0.0816 / 0.0806 | 4.00 | 23.57 | 0 | 9 |
| slow | 0.0388 / 0.0406 / 0.0408 | 0.0763 / 0.0769 / 0.0725 | 4.85 | 22.71 | 0 | 14 |
| fast | 0.0435 / 0.0441 / 0.0439 | 0.0847 / 0.0855 / 0.0845 | 3.28 | 23.68 | 0 | 4 |

The patched figures come from `signoff sim signoff/rinft.toml model --corner CORNER` on a clone
of commit 0f73ecb with the patch applied, and the typical clean figures from the same on a
clean clone. The slow and fast clean figures are the model of that commit run on the parameter
files of clean `signoff sim` runs at those corners on commit d93fb2a (hand runs `h2b`). The
circuits and the bench did not change between the two commits, and the typical parameter files
of the two commits are the same. The lock time, tracking bandwidth and carry rows stay met on
the patched copy, and the ramp's losses of lock fail there as well.

## Verilator contexts

The walk scenario gives the model write access to a few of the logic's registers through
`model/rinft_ctrl.vlt` (`public_flat_rw`). With named scopes, destroying one Verilated model
while another was alive hung in Verilator's scope clean-up, which works on the thread's
current context (model unit tests, hand runs). The wrapper's destructor now makes its own
context current first. The writable variables also make every scenario 2 to 2.5 times slower,
because Verilator then evaluates the logic that depends on them at every input change (ramp
1.4 s to 3.3 s, logic bench 5.4 s to 13 s, timed side by side on a loaded machine).
