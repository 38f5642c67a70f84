# Power

The power bench (`benches/power/`, `make power`) runs the loop deck of the loop bench's first
form for 80 ns at the typical corner, near lock at N = 16, with every block's supply pins fed
through a 0 V source of its own. The sources sit in copies of the top level and the ring level
that the bench writes into its run folder, so the IP's netlists are unchanged. The collector
currents of the eight tap followers split the phase taps from the ring. The table is
`doc/power.md`. The run behind every figure below is `make power` on the circuits of main at
d93fb2a, which are those of dcd5afb (741 s of CPU for the transient, 752 s for the whole
bench), unless another run is named. Its window, 70 to 80 ns, holds two whole reference
cycles with the ring's mean period at 312.53 ps.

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

## Trimming the largest excess

The converter row is the largest excess. These trims keep every function:

| trim | device and current | saving |
|---|---|---:|
| remove `xfive_conv` | `five_p/n` end at `edge_sel` ports that connect nowhere, because the modulus of the final prescaler cycle never enters the count; the instance draws 0.253 mA from `vcc`, and its 50 uA feed `ib10` comes from `vdd` | 0.69 mW |
| smaller tails for `arm` and `inject` | `xtail` of `xarm_conv` and `xinj_conv` from 0.2 mA (four times `ibias`) to 50 uA, loads `xload_p/n` from 1.5 to 6 kohm for the same 0.3 V swing; both inputs change at most once a logic cycle, so about 0.2 ns more of edge into the follower and pulse-gate bases should cost nothing, which the `div` bench, where `edge_sel` is tested, must confirm | 0.75 mW |
| lighter base divider | `xtop`, `xmiddle`, `xbottom` of `cmos2cml` at twice the resistance, 24 uA less in each of the four converters left | 0.24 mW |

Together they save about 1.7 mW, which leaves the row about 2.6 mW over its budget and the
total near 55.1 mW. `cmos2cml` is one design reused five times, so the smaller tail needs a size
parameter on the cell, and `mode` and `last`, which switch at the prescaler rate, keep 0.2 mA.
The `cml2cmos` followers set the edge rate of `e1` and `e2` into the DCDL, so we leave them.

Two more trims lie outside this row, and each needs the ring bench again:

- The six tap followers of stages 1 to 3 (`xq7`, `xq8` of `ring_stage`, 0.157 mA each) drive
  only `edge_sel`'s `ph1` to `ph3`, which connect nowhere. They stay as the even load on the
  ring nodes that the architecture asks for, but their sinks `xmtap_p/n` can drop from three
  copies of `xmbias` to one, which saves 1.57 mW. A follower's input load changes a little
  with its current, so the phase spacing and the bands must be checked.
- The ring's core at 1.5 mA a stage instead of 1.65 to 1.70 mA would save 1.6 mW, but it
  moves every band's period and the swing, so the ring, tune and model benches would all run
  again.

Nothing is trimmed yet. Each trim changes a circuit that the loop runs use.
