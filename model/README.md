# Loop model

The model is an event-driven simulator in C++17 around the Verilated `rinft_ctrl`. It keeps
the ring, the divider, the multiplexer and the comparator as equations on edge times in ps,
and runs the logic exactly as synthesised from `rtl/*.sv`. Cold start, the temperature ramp,
the tracking bandwidth and the jitter estimate of the specification's model rows come from it,
and the logic bench closes its loops around it through the C interface.

## Blocks as modelled

**Ring.** The free period is

    T = P(band, temp) + (medium - 64) dM(temp) + (fine - 32) dF(temp)

with P, dM and dF interpolated linearly in temperature between the points of the parameter
file, and continued along the end segments outside them. The medium and fine codes are the
counts of units on in `medium_therm` and `fine_therm`. After a code change the tail currents
follow exponentially with `medium_settle_ns` and `fine_settle_ns`, so the period at each edge
is taken from the codes that the currents have reached. The ring runs only while `en` is high.

**Divider.** N = 4M + S with M = 3 + `m` and S = `s`. While `load` is high the counter is held
and the prescaler keeps dividing by four. When `load` falls, the count restarts on the first
ring edge after the next reference rise, which becomes e0. The prescaler makes its S cycles
of five first and then its cycles of four, and `div_half` toggles once a prescaler cycle, so
freq_cmp sees W M rising edges in W logic cycles at lock.

**Injection.** With `inject` high, the select pulse is T/2 wide and centred on the free e(N).
A reference rise inside it becomes e(N), and the period after it is longer by
`injection_extra_ps`. Outside it the multiplexer passes the reference level while the pulse
lasts, so e(N) lands on the pulse start when the reference is already high and on its end when
the reference is still low, which pulls the ring in by T/4 a reference cycle. T0 in the printed
T1 - T0 is the free period at e(N), and T1 is e(N) - e(N-1) as injected, so an injected ring at
balance reads T1 - T0 = Tref - N T - `injection_extra_ps`.

**Comparator.** The DCDL delay is D = `dcdl_offset_ps` + coarse `dcdl_coarse_ps` + fine units
`dcdl_fine_ps`, each interpolated in temperature like the ring's figures, so the line drifts
with the die. D is the interval that the detector matches at that code, the detector's own
offset included. With `arm_t1` low the interval is e(N) to e(N+1), with it high e(N-1) to
e(N), and `early` is set when the interval is longer than D. Block sharing cancels the
common offsets, so only the residual trip point is applied: a T1 interval is reduced by
`comparator_offset_ps`, which makes the comparator trip at T1 - T0 = `comparator_offset_ps`
against the stored period.

**Clocks and timing.** `clk_ctl` toggles 200 ps after every reference rise. Only the count cycle
closed on the mid-cycle reference rise (the one on which `clk_ctl` falls) is compared. Its
decision is held at the next reference fall, the arbiter is then cleared, and the logic
samples `early` at its next rising edge. `rinft_model_set_reference(model, 0, ...)` stops the
reference low, so `clk_ctl` stops while the ring and `div_half` keep running.

## Command line

`build/model/rinft_model PARAMS SCENARIO [ARG ...]` prints `name = value` lines and exits 1 with a
message on stderr on any error, including a cold start that does not lock.

| scenario | what runs | main figures |
|---|---|---|
| `cold N` | enable and N, then start, through the registers, at every temperature point of the file; fails after 10000 reference cycles without lock | `lock_us` (worst, from the enable write to the lock pin), `lock_us.T`, `codes.T` and `dcdl.T` a temperature |
| `bandwidth` | N = 16 at 27 C, locked and settled for 20 us, then 16 steps of the ring period | `track_bw_linear_mhz`, `track_bw_step_mhz`, `track_bw_mhz` (the larger) |
| `ramp [N [SHIFT]]` | N (16 if not given), locked at -40 C, then -40 to 125 C and back in 2 ms, the DCDL offset moved by SHIFT of its fine step (0 if not given, under 1) at every temperature point | `ramp_t1t0_ps` (largest \|T1 - T0\| of every injected cycle after lock), `ramp_lock_losses`, `ramp_sign_sum` (largest \|ups - downs\| in the lock detector's window while the lock flag is set), `ramp_first_loss_us` (from the start of the ramp, or `none`), `ramp_carries` |
| `ramp_hot N [SHIFT]` | locked at 125 C, then 125 to -40 C and back in 2 ms, SHIFT as for `ramp` | `ramp_hot_t1t0_ps`, `ramp_hot_lock_losses`, `ramp_hot_sign_sum`, `ramp_hot_first_loss_us`, `ramp_hot_carries`, `ramp_hot_dcdl_carries` (coarse DCDL steps), `ramp_hot_dcdl_start`, `_turn` and `_end` (DCDL code at lock, at -40 C and at the end), `ramp_hot_dcdl_fine_range` |
| `jitter` | N = 16 at 27 C, 32768 reference cycles recorded while the die warms at the ramp rate | `jitter_ps`, `jitter_ring_ps`, `jitter_reference_ps`, `jitter_dac_ps`, `jitter_bangbang_ps`, `jitter_is_estimate = 1` |
| `replay FILE` | manual start from given codes and T1 - T0 | `t1t0.K = TIME_NS T1T0_PS COMPARED MEDIUM FINE` for every count cycle |
| `walk FILE` | as `replay`, but the DCDL search and the medium gear are skipped by a preloaded acquisition | `walk_start_ns`, then the `t1t0.K` lines from the preload |

`codes.T = BAND MEDIUM FINE` and `dcdl.T = COARSE FINE` are the codes in use at temperature
point T on the first 100 ns poll after the lock pin has risen. The DCDL pair is the one in
register 0x3 (coarse in [14:11], fine 0 to 31 in [10:6]). At lock it is one of the two codes
around the stored T0.

A carry is counted from the codes: medium moves by one while fine leaves 0 or 63 for 32.

The linearised bandwidth takes the detector gain sqrt(2/pi)/sigma, with sigma from one DCDL
step of quantisation and the ring's white jitter over N periods, and one decision moving
T1 - T0 by N dF / 32 at F = 5. Its pole is -ln(1 - gain step) fd / 2 pi, with fd the T1
decision rate counted in the run. For the step response we note that the DCDL code storing T0
dithers between the two codes around it, so T1 decisions alternate and the loop stands still
anywhere within one DCDL step. Each step therefore spans one DCDL step and four fine steps,
the loss threshold is raised through `lockcfg` so that the lock flag, and with it the tracking
gear, holds (after 16 like signs the tracker takes single steps until the next reversal, as it
does in the product), and the error
against the settled value is averaged over the 16 steps. The bandwidth is 1/(2 pi tau), tau
being the time to 1/e.

### Jitter estimate

The model's edges carry no noise, and the jitter of a noiseless run is never random jitter.
The random part is an estimate from the parameter file:

- The free ring has L(f) = f0^3 sigma^2 / f^2 (1 + fc / f), with sigma = `ring_jitter_fs_per_cycle`
  and fc = `ring_flicker_corner_hz`.
- Replacing one edge a reference cycle passes the ring through 1 - e^(-j pi f / fr) sinc(f / fr)
  (highpass) and the reference through sinc(f / fr) (lowpass). `reference_floor_dbc` is taken
  at the output frequency.
- The tracking loop removes the ring's noise below its linearised bandwidth, f^2 / (f^2 + fbw^2).
- Both are integrated from 10 kHz to 40 MHz at f0 = N / Tref.

The deterministic parts are added in power. The DAC dither is one fine step of quantisation,
which moves a cycle's edges by (N - 1)/2 dF / sqrt(12) on average. The bang-bang dither is the
in-band part of the mean edge deviation from the reference grid, one sample a reference cycle,
after removing its mean and slope. At a steady temperature the noiseless loop does not move its
codes, so this record is taken while the die warms at 165 C/ms from 27 C.

## Parameter file

One `key = value [value ...]` a line, `#` comments. Every key is required and may appear once.
A missing file, a missing, repeated or unknown key, a wrong count of values and an unparsable
number each fail with a message naming the file, line and key. The temperature keys carry the
point as written in `temps_c` (`period_ps.-40`).

| key | meaning |
|---|---|
| `corner` | corner name |
| `reference_ps` | reference period |
| `temps_c` | temperature points, rising |
| `period_ps.T` | free period of bands 0 to 7 at medium 64, fine 32 |
| `medium_step_ps.T`, `fine_step_ps.T` | period change for one medium and one fine code |
| `medium_settle_ns`, `fine_settle_ns` | time constants of the tail currents after a step |
| `dcdl_offset_ps.T`, `dcdl_coarse_ps.T`, `dcdl_fine_ps.T` | interval that the comparator matches at DCDL code 0, and the DCDL's coarse and fine steps |
| `comparator_offset_ps` | residual T1 - T0 at the trip point after cancellation |
| `injection_extra_ps` | lengthening of the period after the forced edge |
| `ring_jitter_fs_per_cycle`, `ring_flicker_corner_hz` | white period jitter of the free ring and its 1/f corner |
| `reference_floor_dbc` | reference phase-noise floor at the output frequency, dBc/Hz |

Every band must keep a positive period at medium 0 and fine 0.

The replay file uses the same syntax with the keys `n`, `band`, `medium`, `fine`, `t1t0_ps`,
`temperature_c` and `reference_cycles`, all required. The model offsets its ring period so
that the injected T1 - T0 at the given codes is `t1t0_ps`, sets manual mode, writes the codes
to 0x2 and 0x3, and starts.

## Walk from a preloaded state

The walk is the model's half of the short transistor run of the loop bench, which starts near
lock with the logic preloaded. It begins as a replay. ctrl is written with enable, N, manual,
the gear override and the short lock window (bit 10), then 0x2 and 0x3 with the codes, then
ctrl again with start. Bias settle and phase alignment run with the product's counts. Two
deposits follow, each made right after the clock edge that entered the state:

| state entered | deposit |
|---|---|
| 5, pull-in | sequencer `timer` = `pull_in_cycles` - 1 |
| 6, DCDL search | sequencer `state` = 7; tic_ctrl `start_q` = 1, `searching` = 0, `done` = 1, `coarse`, `fine` = `dcdl_fine`, `arm_t1` = 0; tracker `running` = 1, `medium_state`, `fine_state`, `gear`, `step`, `fraction` = 16, `walk` = 0, `have_last` = 0, `settle_count` = 0 |

The first cycle after the second deposit therefore calibrates the DCDL, and the first T1
decision is taken on the cycle after it, so the codes first move three logic cycles (30 ns)
after the deposit.

The walk file holds every replay key and these, all required:

| key | range | meaning |
|---|---|---|
| `coarse` | 0 to 15 | DCDL coarse code |
| `dcdl_fine` | 0 to 31 | DCDL fine code |
| `gear` | 1 or 3 | tracker gear (1 single steps, 3 halving acquisition) |
| `step` | 1 to 16 | tracker step, used in gear 3 |
| `pull_in_cycles` | 1 to 16 | pull-in length in logic cycles |
| `gear_override` | 0 to 2 | ctrl[9:8] written with the start |

It prints `walk_offset_ps = X` (the ring's period offset, as `replay_offset_ps`), then
`walk_start_ns = X` (the deposit, from the start write), then
`t1t0.K = TIME_NS T1T0_PS COMPARED MEDIUM FINE` for every count cycle closed after the deposit,
with K from 0 and TIME_NS from the deposit, and last `walk_cycles = K`. A walk whose sequencer
never reaches the DCDL search fails, as does one that ends in another band.

The deposits write the RTL's own flops. `rinft_ctrl.vlt` is a Verilator configuration file
that opens exactly these variables (`public_flat_rw`), so `rtl/*.sv` carries no pragma for
them. The instances are `control` (sequencer), `comparator` (tic_ctrl) and `track` (tracker).

For the model's comparator, balance lies at T1 - T0 = `comparator_offset_ps` +
`injection_extra_ps`, because T1 less the residual offset meets the stored T0, which is the
period after the forced edge.

## C interface

`rinft_model.h` declares the interface. `rinft_model_open` reads the parameter file, applies a
power-on reset of 20 ns and then runs 50 ns more, so the logic's reset synchroniser has
released before the first write. A write is one `clk_ctl` cycle. Without a reference there is
no such cycle, and the write is dropped after four reference periods. A C program links
`build/model/librinft_model.a` with `-lstdc++ -lm -pthread`, because the library holds the
Verilated logic and the Verilator runtime.

## Build and tests

`make model` Verilates `rtl/*.sv` with `verilator --cc` (top `rinft_ctrl`, -O2, with
`rinft_ctrl.vlt`) into `build/model/verilated` and builds `librinft_model.a`, `rinft_model` and
`model_tests`. `make test` runs `model_tests`, which prints a `PASS` or `FAIL` line a check and
`N passed, M failed`. The known answers are a free ring at its parameter period, e(N) moving by exactly
T/4 out of the window and landing on the reference inside it, the comparator's sign on both
sides of the DCDL delay for T0 and T1, flat and -20 dB/decade phase-noise profiles against
their closed forms, a sign loop of known gain in Gaussian noise against its linearised
bandwidth, parameter files with a missing, unknown or garbled key, and a file whose bands all
miss the target, which must fail the calibration. The comparator's sign must also follow the
DCDL's delay at 125 C, and `ramp_hot 14` on the sample must carry the DCDL code once and keep
T1 - T0 within 8 ps. `ramp 17 0.5` must print its losses and a sign sum of 1 to 64, and a shift
of a whole step must fail. The sign sum is read from the lock detector's `ups` and `filled`,
which `rinft_ctrl.vlt` opens for reading. For the DCDL code of `cold`, its delay must
lie within one fine step of the stored T0 at the printed codes, and the ports must agree with
register 0x3. For the walk, a deposit must
reach the ports at once, a walk at balance must reverse on its first two single steps, 30 to
35 ns after the deposit, and a walk from +8 ps must start with two steps of +4, never step
against the sign of T1 - T0 outside one DCDL step of balance, and end in a single-step
dither there. Five more pull-in cycles must move the deposit by 50 ns, and a walk file with a
missing key, `dcdl_fine` = 32 or `gear` = 2 must fail naming the key.

## Figures on the sample parameters

`tests/cases/model/typical.params` is a test input written by hand from the ring and
loop-closing notes and the README's results table, not a measurement. Its DCDL's delay grows
12.5 % from -40 to 125 C, a little more than the extracted line's (about 10 %, the model bench's delay runs in the
`.ci/run` of commit e818cda). On it, with `rtl/*.sv` as
committed with the tracking gear's fall-back to single steps after 16 like signs, the command
line gave:

| scenario | figure |
|---|---|
| `cold 14` to `cold 18` | `lock_us` 9.61, 9.59, 9.61, 10.81, 10.93 |
| `bandwidth` | linearised 0.131 MHz, step 0.419 MHz, `track_bw_mhz` 0.419 |
| `ramp` | `ramp_t1t0_ps` 6.12, `ramp_carries` 23, `ramp_lock_losses` 0, `ramp_sign_sum` 32 |
| `ramp 14` | `ramp_lock_losses` 0, `ramp_sign_sum` 22 |
| `ramp_hot 14`, `16`, `18` | `ramp_hot_t1t0_ps` 6.66, 6.50, 6.36, one DCDL carry each, no loss |
| `jitter` | `jitter_ps` 0.416 (ring 0.129, reference 0.014, DAC 0.084, bang-bang 0.386) |

The ramps keep lock through all their carries at the reset value of `lockcfg` (loss threshold
48 on the 64-decision sign sum). The sample's balance lies at T1 - T0 = 2.8 ps
(`comparator_offset_ps` + `injection_extra_ps`), which the ramp figures include.

Because the walk's variables are open for writing, Verilator evaluates the logic that depends
on them at every input change, and not only after a clock edge. On the sample the ramp takes
3.3 s of CPU, every other scenario under 0.4 s, and the logic bench 13 s. That is two to two
and a half times the time without the configuration file, measured side by side on a loaded
machine.
