# Power

The power bench (`benches/power/`, `make power`) runs the loop deck of the loop bench's first
form for 80 ns at the typical corner, near lock at N = 16, with every block's supply pins fed
through a 0 V source of its own. The sources sit in copies of the top level and the ring level
that the bench writes into its run folder, so the IP's netlists are unchanged. The collector
currents of the eight tap followers split the phase taps from the ring. `doc/power.md` holds
the table for the circuits as they are now, after the trims at the end of this note. The
figures before that section come from `make power` on the circuits of main at d93fb2a, which
are those of dcd5afb (741 s of CPU for the transient, 752 s for the whole bench), unless
another run is named. Its window, 70 to 80 ns, holds two whole reference cycles with the
ring's mean period at 312.53 ps.

| plan row (RINFT architecture, Budgets) | measured, mW | budget, mW | excess, mW |
|---|---:|---:|---:|
| ring, four stages | 16.64 | 15.0 | +1.64 |
| phase taps | 3.18 | 3.0 | +0.18 |
| prescaler | 8.76 | 8.8 | -0.04 |
| `edge_sel` | 8.60 | 6.0 | +2.60 |
| `outbuf` | 6.48 | 6.3 | +0.18 |
| `refrx` and `bias` (DACs included) | 5.20 | 3.0 | +2.20 |
| converters, counters, DCDL, logic | 7.92 | 3.6 | +4.32 |
| total | 56.76 | 45.7 | +11.06 |

By supply, `vcc` gives 21.30 mA (53.25 mW) and `vdd` 2.92 mA (3.51 mW).

## Agreement with the loop bench

The loop bench's `power_mw` is 56.83 mW (CI run of dcd5afb, typical corner, supplies averaged
over 420 to 500 ns). The blocks here add up to 56.76 mW, 0.07 mW (0.12%) less. The bench checks
that the block currents add up to each supply's own current to 0.01%, so no current is left
unattributed, and the difference lies in the state of the loop:

- Both decks are the same circuits and the same deck form. In the CI run's own waveform, the
  stretch from 60 to 120 ns, locked at 312.5 ps with the DCDL at code 0 and `arm` low, gives
  56.76 mW, as here, although its codes were still the presets (medium 60, fine 40).
- Once that run's DCDL search sets the code near 150 (from 130 ns), `vdd` rises by 0.03 mA
  (0.04 mW) in the DCDL line. Our window has the DCDL at code 0.
- Once tracking starts (220 ns), `arm` alternates between T0 and T1 cycles and `vcc` rises by
  0.013 mA (0.03 mW). Our window has `arm` low.

The first select pulse lands about 2.3 ns after a reference edge, and until some 60 ns the
injection pulls the ring in at a mean period near 303 ps, which is why the window starts at
70 ns. The supplies do not notice: a 20 ns run of the same bench, averaged over 10 to 20 ns
inside the pull-in (mean period 301.8 ps), gave 56.76 mW as well, and only the counter and the
halvers drew a few uA more. Over 2 ns slices the total moves by about 0.25 mW with the CMOS
edges, so we average over two whole reference cycles. `rinft_ctrl` is in neither figure,
because both decks drive its outputs from the bench.

## Where the excess lies

- **Converters, counters, DCDL (+4.32 mW).** The plan gives this row 3.0 mA of `vdd` only.
  The `vdd` side draws 1.12 mA (1.35 mW), well within it, but the converters also draw
  2.63 mA from `vcc` (6.57 mW) that no row of the plan carries: 0.33 mA in each `cml2cmos`
  (two input followers into their level dividers) and 0.25 to 0.28 mA in each `cmos2cml`
  (0.2 mA tail and a 48 uA base divider).
- **`edge_sel` (+2.60 mW).** 3.44 mA against 2.4 mA. The tails given in its netlist add up to
  3.22 mA: the shift2 latches at 0.4 mA each, the clock buffer at 0.38 mA, the select
  followers at 0.3 mA and the pulse gate at 0.4 mA.
- **`refrx` and `bias` (+2.20 mW).** `refrx` alone takes 1.12 mA from `vcc`. `bias` draws
  1.78 mA from `vdd`, mostly the 50 uA feeds of the other blocks' input diodes and the ring's
  tuning lines `idp` and `icc`.
- **Ring (+1.64 mW).** Each stage's core draws 1.65 mA from `vcc` and the multiplexer's
  core 1.70 mA, against 1.5 mA in the plan.

## Trims

The converter row was the largest excess, so we trimmed it first. Two trims are in:

| trim | change | saving at tt |
|---|---|---:|
| no converter for the five-cycle flag | `xfive_conv` is gone from the top level, and `five_p/n` from `edge_sel`, its behavioural stand-in and the `div` bench. The modulus of the final prescaler cycle never enters the count, so those ports connected to nothing inside the cell. The counter's `last_five` output (`five_cmos`) now drives nothing, and the `bias` copy that fed `ib10` carries no current. | 0.69 mW |
| 50 uA converters for `arm` and `inject` | `xarm_conv` and `xinj_conv` take a quarter of the tail through instance parameters of `cmos2cml`; `mode` and `last`, which switch at the prescaler rate, keep the 0.2 mA defaults | 0.87 mW |

The 50 uA version of `cmos2cml` is the 0.2 mA one scaled, with two corrections:

| device | 0.2 mA | 50 uA | reason |
|---|---|---|---|
| `xtail` | 8 um | 2 um | one copy of the input diode |
| `xload_p/n` | 1.5 kohm | 7.1 kohm | the same swing; 5.9 kohm (four times) left it 15 to 20% short |
| `xbridge` | 3.9 kohm | 15.7 kohm | a tenth of the tail in the idle cascode, as before |
| `xswitch`, `xreference` | 3 and 6 um | 0.75 and 1.5 um | the full-size switch kicked the idle emitter to 1.35 V (tt) and 1.39 V (fast) on the input's rising edge, over the 1.32 V that the lv MOS may see to its bulk |
| `xtop` | 26 um | 28.2 um | the base 40 mV lower, because the smaller idle current lets the idle emitter rise by as much |

We compared the two sizes in a hand run of `cmos2cml` alone (both sizes side by side, 50 uA
into `ibias`, a 1 kohm CMOS source, 10 fF on each output, 9 ns) at the three corners and at
three crossings. The 50 uA version keeps its switch pair and cascodes where the 0.2 mA one
has them:

| corner | supply current, uA | swing, V | extra delay, rise and fall, ps | switch drain to gate or source, V | switch drain to bulk, V | cascode VCE, V |
|---|---|---|---|---|---|---|
| tt | 266 / 92 | +0.264 -0.250 / +0.267 -0.236 | 51, 71 | 1.106 / 1.107 | 1.199 / 1.159 | 1.429 / 1.434 |
| slow | 232 / 80 | +0.237 -0.216 / +0.253 -0.207 | 59, 88 | 1.125 / 1.140 | 1.201 / 1.181 | 1.312 / 1.294 |
| fast | 291 / 103 | +0.268 -0.255 / +0.262 -0.237 | 43, 59 | 1.132 / 1.121 | 1.232 / 1.177 | 1.517 / 1.537 |
| fast, 125 C, low supply | 262 / 95 | +0.197 -0.212 / +0.217 -0.214 | 52, 60 | 1.130 / 1.147 | 1.211 / 1.193 | 1.277 / 1.271 |
| slow, -40 C | 242 / 79 | +0.300 -0.231 / +0.286 -0.196 | 45, 93 | 0.952 / 0.940 | 1.034 / 0.984 | 1.477 / 1.484 |

Each cell gives the 0.2 mA converter first. The supply current includes the 48 uA base
divider, and the voltages are the highest over the run. The fast process at 125 C with `vcc`
at 2.625 V, which neither the corners nor the crossings above cover, puts 1.314 V (0.2 mA) and
1.327 V (50 uA) from drain to gate on the switch, and its drain reaches 1.41 V and 1.38 V
above the bulk on the input edge. Both sizes exceed the limit there.

The extra 40 to 95 ps of edge reaches `edge_sel` on inputs that change at most once a logic
cycle, nanoseconds away from the ring edges they gate. The `div` bench, which holds
`cmos2cml` and `edge_sel`, confirms it.

### Runs

| run | what | result |
|---|---|---|
| `signoff sim signoff/rinft.toml div --corner tt` | first 50 uA version (tail, loads 5.9 kohm, bridge), no five-cycle flag | count_errors 0, sel_margin_td 0.882, vce_max_v 1.400, mos_max_v 0.976, met |
| same, `--corner slow` | first version | count_errors 0, sel_margin_td 0.672, vce_max_v 1.279, mos_max_v 0.999, met |
| same, `--corner fast` | first version | count_errors 0, sel_margin_td 0.960, vce_max_v 1.508, mos_max_v 1.173, met |
| `signoff sim signoff/rinft.toml loop --corner tt` | first version | locked, t1_t0 6.77 ps, spur -37.0 dBc, select_width 0.499, select_cover 71.7 ps, power_mw 55.26, count_errors 0, all met; model_agreement not printed by this form, as in CI; 4746 s of CPU |
| `make power` | first version | 55.22 mW |
| `signoff sim signoff/rinft.toml div --corner fast` | final version | count_errors 0, sel_margin_td 0.963, vce_max_v 1.529, mos_max_v 1.170, met |
| same, `--corner slow` | final version | count_errors 0, sel_margin_td 0.675, vce_max_v 1.287, mos_max_v 0.999, met |
| same, `--corner tt` | final version | count_errors 0, sel_margin_td 0.887, vce_max_v 1.425, mos_max_v 0.971, met |
| `make power` | final version | 55.20 mW, 746 s of CPU |
| `signoff sim signoff/rinft.toml loop --corner tt` | final version, trapezoidal integration | stopped at 28.41 ns (run `trap_tt`, below) |
| same, with `.option xmu=0.45` | final version | locked, t1_t0 5.54 ps, spur -40.3 dBc, select_width 0.494, select_cover 71.1 ps, power_mw 55.23, count_errors 0, all met but model_agreement, which this form does not print; 4491 s of CPU, 81 minutes |
| same, `--corner fast` | final version, `xmu=0.45` | locked, t1_t0 5.97 ps, spur -40.1 dBc, select_width 0.496, select_cover 71.2 ps, power_mw 57.13, count_errors 0, all met but model_agreement; 4370 s of CPU, 79 minutes |

The final version differs from the first only inside `xarm_conv` and `xinj_conv`. In the
hand run it moves their output edges by under 10 ps and brings their swing back to that of the
0.2 mA converter.

### Loop integration

With the final version the first form of the loop bench stopped at the typical corner, as it
did in CI on commit 3e7c876. In run `trap_tt` the open-loop runs found the same presets (band 3,
medium 60, fine 40), and the closed loop stopped at 28.41 ns on "Timestep too small" (step
1.6e-23 s) after the temperature limiting function of `xoutbuf.xq4` received NaN. That is 85 ps
after the fall of the second select pulse (23.40 and 28.26 ns). The four open-loop runs took
161 to 186 s each and the closed loop 302 s.

The bench's steps are set by the 12.5 ps largest step, not by the truncation error, so the
integration method decides the ring period as well as the robustness. We ran the open-loop deck
of band 3, medium 64, fine 32 at the typical corner for 8 ns and took the mean period from 4 to
8 ns:

| integration | largest step, ps | period, ps | error, ps | transient iterations | transient CPU, s |
|---|---:|---:|---:|---:|---:|
| trapezoidal | 12.5 | 319.03 | +2.25 | 4107 | 64 |
| trapezoidal | 6.25 | 317.39 | +0.61 | 5528 | 94 |
| trapezoidal | 3.125 | 316.93 | +0.15 | 9416 | 155 |
| Gear, second order | 12.5 | 322.29 | +5.51 | 6065 | 91 |
| trapezoidal, `xmu=0.45` | 12.5 | 316.94 | +0.16 | 4061 | 49 |

The error is taken against 316.78 ps, extrapolated from the three trapezoidal runs, whose
differences fall by 3.6 for each halving of the step. Gear runs through the select pulse but
puts 88 ps of error into 16 periods and takes about 1.5 times the iterations, which would bring
the bench near its 100-minute limit. `xmu=0.45` mixes a little backward Euler into the
trapezoidal rule. Its damping shortens the period by about as much as the trapezoidal error
lengthens it at this step, so the result is as close as the 3.125 ps run at the cost of the
12.5 ps one. This is a cancellation at this step and ring frequency, not a higher order, and the
error must be measured again if the step or the band changes. The closed deck of `trap_tt` with
`xmu=0.45` ran through 40 ns and four select pulses at 7.3 s of CPU a simulated ns.

The first form (`benches/loop/first_deck.py`) now integrates with `xmu=0.45`. `make power`
writes the same deck and has not been run with it yet, so the 55.20 mW above is from plain
trapezoidal integration. The loop bench's own figure is 55.23 mW.

### New total

`make power` on the final circuits gives 55.20 mW at the typical corner (`vcc` 20.70 mA, `vdd`
2.87 mA), 1.56 mW less than before the trims. The converter row falls from 7.92 to 6.41 mW and
`bias` from 2.13 to 2.07 mW, and no other block moves by more than 0.01 mA. The total stays
9.5 mW over the plan's 45.7 mW. The largest excesses are now the converter row (+2.81 mW),
`edge_sel` (+2.60 mW) and `refrx` with `bias` (+2.14 mW). Most of the converter row is the
`cml2cmos` input followers (3.32 mW from `vcc`), which set the edge rate of `e1` and `e2` into
the DCDL, so we leave them.

## Trims left

- The six tap followers of stages 1 to 3 (`xq7`, `xq8` of `ring_stage`, 0.157 mA each) drive
  only `edge_sel`'s `ph1` to `ph3`, which connect nowhere. Their sinks `xmtap_p/n` can drop
  from three copies of `xmbias` to one, with `xrdrop_p/n` at 15 kohm to keep the 0.75 V drop,
  which saves 1.57 mW. The architecture asks for equal emitter followers on the ring nodes, and
  these would then run at a third of the multiplexer's tap current, so the ring bench (bands,
  overlap, fine step and fine span, which is only 2.14 medium steps at the fast corner) must run
  at every corner, and the loop after it. Not done.
- A lighter base divider in `cmos2cml` (twice the resistance, 24 uA less in each of the four
  converters) would save 0.24 mW. It moves the base and the reference, which set the switch
  and cascode voltages above, so it needs the same comparison. Not done.
- The ring's core at 1.5 mA a stage instead of 1.65 to 1.70 mA would save 1.6 mW, but it
  moves every band's period and the swing, so the ring, tune and model benches would all run
  again.

## Output buffer bias

The cascode fix of `outbuf` (Closing the loop, Output buffer cascodes) trims its tail from 50 to 46
copies of the bias diode and adds a 69 uA base divider. On the buffer's own bench at the typical
corner (`benches/outbuf.sp`, `/work/runs/outbuf/before_tt` and `after_tt`) its `vcc` current
falls from 2.60 to 2.46 mA, 6.50 to 6.16 mW, so the chip total should fall by about 0.3 mW.
`make power` has not been run on it.
