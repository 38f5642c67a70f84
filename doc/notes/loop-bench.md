# Loop bench with rinft_ctrl

`benches/loop/run.py` runs the loop deck of `benches/loop/loop_deck.py`: every analog block on
transistors, `rinft_ctrl` in d_cosim inside the wrapper `benches/loop/loop_ctrl.sv`, the reference
through 50 ohm and both supplies ramped from zero over 2 ns. The wrapper only writes registers and
watches the run. It takes its writes from `writes.txt` (logic cycle, address, data) and its limits
from `monitor.txt`, and it deposits nothing into the logic. Hand runs are `make lock-ctrl
CORNER=...` and `make lock-corners`. CI still judges the first form of the loop
(`benches/loop/first_loop.py`), because this bench has not yet locked within the loop bench's
time (see Runs).

## Start through the register port

Every run writes its start as bring-up code would, with `ctrl` first so that the code registers
take their writes:

| cycle | address | what |
|---|---|---|
| 3 | `ctrl` | enable, N = 16, manual, gear override, `dcdl_manual` when a DCDL code is given, `free_run` for open-loop runs |
| 4 | `band` | band and medium code |
| 5 | `fine` | fine code and DCDL code |
| 6 | `startcfg` | bias-settle count 3, pull-in count |
| 7 | `ctrl` | the same with start |

The logic's reset synchroniser holds the registers for two cycles after the power-on reset at
25 ns, so the first write comes at cycle 3.

## Integration

Runs whose figures set another run's start share one integration setting, because the ring
period moves with the method and the step. The bench states it once: a largest step of 12.5 ps,
the trapezoidal rule damped by `xmu=0.45` at the typical and fast corners, and second-order Gear
at the slow corner. There the trapezoidal rule stops at the first select pulse with the repaired
output buffer too (run s4 of the loop-closing note, "Timestep too small" at 249.16 ns).

## Open-loop runs

An open-loop run is the same deck with `free_run` set and gear override 2, so injection stays off
and the codes stay put. The sequencer goes through bias settle, alignment, a one-cycle pull-in and
the DCDL search, and the calibration then dithers the stored code around the free period. The
bench reads the free period over the last eight logic cycles (`rinft_meas period`) and the mean
stored code over the same cycles. An open-loop run simulates about 415 ns.

## Typical corner: the whole loop

Two open-loop runs two medium codes apart give the medium step and the DCDL slope of the deck
itself. The start lies 20 ps of T1 - T0 above the balance they give, with the period short, and
the DCDL code for that period. The closed run writes those codes with `dcdl_manual`, gear override
1 (single fine steps hold, so the dither is one fine step) and a pull-in of 12 logic cycles, and
ends ten logic cycles after the first reversal at single fine steps. `t1_t0`, `spur` and the select
figures come from `rinft_meas loop --gate dither`. `start_t1t0_ps` is the mean T1 - T0 of the
cycles after the pull-in while the codes are still the start's.

`model_error_pct` replays the same register writes in the model (`rinft_model PARAMS writes FILE`),
with its ring moved so that T1 - T0 at the start codes is the transistors' own start error. The
figure is the rms difference of T1 - T0, cycle by cycle from the end of the pull-in to the end of
the run, over the start error.

## Slow and fast corners: two runs

One open-loop run at the corner's codes runs beside the model bench's block runs. The model's
parameter file is then fitted to it: every band period moves by the ring's error at the open-loop
codes, and the DCDL offset moves so that the stored code's delay plus half a step is the open-loop
period. The settling run is `rinft_model cold 16` on the fitted file. The transistor run writes its
settled codes and DCDL code, pulls in for six logic cycles, tracks in single fine steps for ten
reference cycles and then takes a fine step of 16 units toward mid-range through the `fine`
register. `t1_t0`, `spur` and the select figures come from the ten cycles. `locked` is 1 when every
reference cycle from the end of the pull-in counts N and every code change after the step opposes
it. `model_error_pct` is the rms difference of T1 - T0 over the eight reference cycles after the
step, each less its mean before the step, over the step's size as T1 - T0.

## Figures

| figure | meaning |
|---|---|
| `openK_t0_ps`, `openK_dcdl` | free period and mean stored DCDL code of open-loop run K |
| `start_band`, `start_medium`, `start_fine`, `start_dcdl` | codes written at the start |
| `start_t1t0_ps` | mean T1 - T0 before the first code change (typical) or over the ten cycles (slow, fast) |
| `dcdl_calibrated_min`, `dcdl_calibrated_max` | DCDL codes of the calibration over the ten cycles, against `start_dcdl` |
| `step_units`, `step_moves`, `step_opposed` | the fine step as made, and the code changes after it |
| `vce_max_v`, `vbc_max_v` | largest VCE over the power window and largest internal base-collector voltage from 25 ns, of every npn |
| `sim_ns`, `cpu_s`, `cpu_s_per_ns` | the closed run's simulated time and CPU; each open-loop run prints its own |

## Runs

All hand runs of `benches/loop/run.py` at N = 16 on the schematic netlists, outside signoff (the
bench writes the corner's libraries itself), each ngspice on one thread beside CI. Runs in
`tree1` used the circuits of commit 11588e6 (the bias before its enable repair and the output
buffer before its cascode repair); runs in `tree2` used commit f8b1a6f (repaired output buffer,
old bias). No run of this bench has used the repaired bias yet. CPU figures are each ngspice's
own; those of reused open-loop runs are ngspice's own analysis time.

| run | corner | what | result |
|---|---|---|---|
| tt1 | tt | two open-loop runs (band 3, medium 60 and 62, fine 32), the model bench's block runs beside them | T0 309.90 and 312.28 ps, stored DCDL codes 152.5 and 153.5, 378 ns and about 2520 CPU-s each (6.7 s a ns); the bench then stopped: it took the period to fall with the medium code |
| tt2 | tt | the closed run from tt1's open-loop runs and parameter file: start band 3, medium 61, fine 36, DCDL 153, pull-in 12 | start T1 - T0 +18.0 ps; medium 61, 62, 63, then halving steps that overshot (fine 36, 20, 4, 0, 8, 16, 24, 20, 16, 12, 8, 4, 6, 8, 10, 12, 14, 13) and reached single steps at 722 ns; the wrapper ended the run at 728 ns at its limit of 70 logic cycles, before the dither; 3919 CPU-s (5.4 s a ns), 55.2 mW, vbc_max_v 0.49 V |
| tt2 replay | tt | the model's replay of tt2's writes (`rinft_model writes`), run afterwards by hand | the model stepped the medium code once more (to 64), carried back and crawled in single steps; rms difference 16.1 ps over 78 cycles, `model_error_pct` 89 % |
| tt3 | tt | tt2 again with the 95-cycle limit (same deck, open-loop runs and start) | the same path as tt2 to 728 ns, then single steps, the dither from 778 ns and the end at 878 ns: `locked` 1, `t1t0_ps` 2.47 (mean -2.14, peak-to-peak 0.67), `spur_dbc` -46.0, `select_width_periods` 0.480, `select_margin_ps` 67.9, 55.21 mW, vbc_max_v 0.49 V; 47 reference cycles without N periods, all before the acquisition; against the model's replay 14.9 ps rms over 108 cycles, `model_error_pct` 82.9; 878 ns, 4554 CPU-s (5.2 s a ns) |
| fast1 | fast | one open-loop run (band 7, medium 71, fine 16) and the block runs | T0 312.17 ps, stored DCDL code 310.5, 383 ns, 2989 CPU-s (7.8 s a ns) |
| fast2 | fast | transistor run from the fitted settling run (band 7, medium 71, fine 22, DCDL 312), gear override 1, pull-in 6 | T1 - T0 fell from +20 to +1.7 ps over the pull-in; the tracker began in the medium gear, stepped medium to 72 and halved from 16; the step write came two cycles early, after eight cycles of tracking; 383 ns, 2034 CPU-s (5.3 s a ns), 57.1 mW |
| slow1 | slow | one open-loop run (band 0, medium 45, fine 32), Gear, and the block runs | T0 314.52 ps, stored DCDL code 54, 383 ns, 3502 CPU-s (9.1 s a ns) |
| slow2 | slow | transistor run from slow1 (band 0, medium 43, fine 40, DCDL 53), gear override 1 | stopped by hand at about 200 ns: it carried the medium-gear start of fast2 |
| fast3 | fast | fast2 again with gear override 3, pull-in 8 and the step counted from the DCDL load's two cycles; figures taken again with `--measure-only` after the step fixes below | T1 - T0 +3.0 ps at the end of the pull-in, +0.23 ps mean over the ten cycles; single steps 22 to 26; `t1t0_ps` 0.52, `spur_dbc` -54.7, `select_width_periods` 0.487, `select_margin_ps` 71.1, 0 count errors; calibration at DCDL 310 and 311 against the start's 312; the step landed as +13 units (the tracker had moved four), T1 - T0 went to -8.4 ps and both code changes after it went down, so `locked` = 1; against the model's replay of the same writes the eight cycles after the step differ by 2.48 ps rms over a 9.04 ps step, `model_error_pct` 27.4; 423 ns, 2108 CPU-s (5.0 s a ns), 57.1 mW, vbc_max_v 0.50 V |
| slow3 | slow | slow2 again as fast3 was run (gear override 3, pull-in 8), figures taken again with `--measure-only` | T1 - T0 -1.70 ps mean over the ten cycles; single steps 40 to 44; `t1t0_ps` 2.07, `spur_dbc` -49.2, `select_width_periods` 0.477, `select_margin_ps` 55.3, 0 count errors; calibration at DCDL 52 and 53 against the start's 53; the step landed as -19 units, T1 - T0 rose to +7.6 ps and both code changes after it went up, so `locked` = 1; against the model's replay the eight cycles after the step differ by 3.35 ps rms over a 12.41 ps step, `model_error_pct` 27.0; 423 ns, 3086 CPU-s (7.3 s a ns, Gear), vbc_max_v 0.61 V in the ring's input pairs |

Failures met:

- **Sign of the medium step (bench, run tt1).** The bench took the ring period to fall as the
  medium code rises. It rises, as in the model (`Ring::period_at`), by 1.19 ps a medium code at
  the typical corner. Fix: the start and the model fit take the model's sign, and the
  known-answer checks hold it.
- **The tracker starts in the medium gear (logic, run fast2).** With gear override 1 the first T1
  decision of a run started near lock stepped the medium code by 19 ps of T1 - T0. Fix: gear
  override 3 starts the tracker in single fine steps and keeps it there.
- **The step came early (bench, run fast2).** The bench counted the DCDL load as one cycle and
  the start pulse as none. It takes two and one, so acquisition began two cycles later than
  counted. Fix in `acquisition_cycle`.
- **Pull-in too short (run fast2).** Six logic cycles of pull-in left T1 - T0 at +1.7 ps and
  still falling when acquisition began. The two-run form now pulls in for eight.
- **The halving steps overshoot (run tt2).** T1 - T0 follows a code step over 30 to 40 ns,
  while decisions come every 20 ns, so the halving gear reverses late and took about twenty
  decisions to reach single steps. The whole run's limit is now 95 logic cycles. The model shows
  the same lag but made one more medium step from a T1 - T0 within 0.3 ps of zero, so the
  acquisition comparison of the typical corner turns on one near-zero decision.
- **The step read too soon (bench, run fast3).** The bench read the step's size 12 ns after the
  write, before the tracker had taken it, and found one unit. The write reaches the tracker two
  logic cycles after its edge. Fix: the step is read where the fine code first moves by half the
  step or more, and the eight compared cycles count from there.
- **Per-run CPU (bench).** The CPU of the children of the bench's process counted the block runs
  that ended during an open-loop run (13.4 s a ns in run tt1). Each ngspice's own figure now
  comes from `wait4`.

The stored DCDL code of the slow open-loop run (54) lies far from the code that the model bench's
comparator run stores at that corner (99), which is the comparator driven by the tic bench's own
sources, not by the deck's converters. The transistor run from the deck's own code calibrated
within one code of it (run slow3), as R30 asks; at the fast corner the calibration stepped two
codes down from the settling run's 312 (run fast3).

Both two-run transistor runs meet `t1_t0`, `spur`, `select_width` and `select_cover` over their
ten cycles, count N in every cycle and answer the step with decisions of the right sign. Their
`model_error_pct` of 27 % misses the 20 % limit at both corners. At the slow corner, less their
pre-step means, the transistors' T1 - T0 over the eight cycles was -1.7, 0.5, 3.9, 7.6, 7.4, 8.2,
7.8 and 9.2 ps and the model's 2.4, 5.4, 7.1, 8.1, 8.6, 8.9, 8.9 and 8.7 ps: the transistors
answer the step one to two reference cycles later, which points at the fine DAC's settling after
a jump of 19 units, against the model's fitted settling. The typical whole loop reached its dither in run tt3, 878 ns after
its supply ramp, with its figures met but `model_error_pct` at 83 %.

Budget. Two open-loop runs of 378 ns at 6.7 s a ns and a closed run of about 800 ns at 5.4 s a
ns put the typical corner at about 85 CPU minutes before its model replay, and the slow corner,
with Gear, at about 60 for its open-loop run and 70 for its transistor run, in sequence. Each is
over the loop bench's 60 minutes. The repaired bias lets the bias-settle count and the open-loop
runs shrink (the ring settles within 26 ns of `en`), and phase alignment would shorten the
pull-in; neither has run in this bench yet.
