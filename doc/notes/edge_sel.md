# Edge selector and counter release

`edge_sel` is a chain of CML master-slave latches on the ring output. Two latches on the
prescaler output take `last` and mark the final prescaler cycle, a shift chain on the buffered
ring clock counts to e(N), and the last pair (on the ring tap itself) opens and closes the
select pulse. Two more latch pairs cut e1 and e2. The counter leaves its held state on a
prescaler edge, so the release decides which ring edge is e(0).

## Operating point at the slow corner

**Failure.** With the inputs that the loop bench's hints gave it (band 0, medium 43, fine 47 in
run loop5/slow and in the CI run of fb0b816), the operating point of `edge_sel` alone failed:
"The temperature limiting function received NaN", then gmin stepping, source stepping and the
transient operating point failed, and every node ended as NaN. The hint deck was rebuilt from
the committed loop bench at the slow corner and gave exactly that failure (hand run op/loop5).

**Cause.** In those inputs both clock ports sat at the same voltage (`ck_p` = `ck_n` =
1.4521 V, and the three phase taps alike). The deck that produced them solved the whole loop
with no kick on the ring, so the ring sat at its symmetric DC point, which is unstable and never
persists on a chip. With a balanced clock every latch in `edge_sel` is half clocked: track and
hold pairs each carry half the tail, and the hold pair still has a loop gain near 4, so each
latch is bistable in both phases. Ten such latches in a chain give the DC problem many
solutions, and the continuation methods of ngspice run into folds. No device runs away. In the
solved cases the largest self-heating rise is 2.2 K and every VCE stays below 1.3 V, and the
NaN message appears in runs that pass as well as in runs that fail, because it comes from the
first Newton steps of followers whose bases sit on ideal sources.

We checked this on an op grid of 24 input sets around the hint values (clock differential 0 or
10 mV, prescaler output high, low or balanced, `last` and `arm` either way), hand run op-grid:

| variant | failed at slow | failed at tt | failed at fast |
|---|---|---|---|
| `edge_sel` as drawn | 11 of 24 | 1 of 24 | 5 of 24 |
| clock differential 30 mV or 50 mV (12 sets each) | 0 | | |
| self-heating off on every npn (diagnostic) | 8 | | |
| self-heating off and ideal resistors (diagnostic) | 4 | | |
| 1 Gohm shunts on every node (solver option) | 6 | | |
| bridge resistor between the track and hold emitters | 13 | | |
| emitter ratio of 2 in the clock pairs, for a defined idle phase | 9 | | |
| 100 uA offset in the clock buffer (diagnostic) | 3 | | |

The tt and fast columns use the slow-corner input voltages.

**Fix.** None of the circuit changes made the balanced-clock operating point well posed, and
those that come near it (an offset of about 30 mV at the clock inputs) would skew the select
pulse's width by about 9 ps, so `edge_sel` is unchanged. The fix is at the start: the
transistor decks start from a supply ramp as the chip does, with no operating point. With the
same inputs (the balanced clock included) scaled with `vcc`, both supplies and the bias current
ramped from 0 over 5 ns and `uic`, `edge_sel` alone ran through 20 ns at the slow corner in
27 s of CPU, with the select output held off at -0.33 V (hand run ramp/slow). The `div` bench
starts the same way and meets `divider_count` at all three corners (below). The new forms start from the ramp.

The first form of the loop bench, which CI runs, still solves an operating point with hints.
Where the hint of `edge_sel` alone fails with the ring taps balanced, it now solves the cell
again with each tap pair split by 50 mV, which gives every latch a defined phase. At the
typical and fast corners the balanced solve passes, so their hints are unchanged. At the slow
corner the presets of the CI runs (band 0, medium 43, fine 47) then solve, and the closed loop
starts (hand run fs1 on commit 58e76f9 with the change). It then stopped at 14.03 ns as the
first select pulses rose, with plain trapezoidal integration, and at 13.96 ns with the damped
trapezoidal integration (`xmu=0.45`) that the form now uses. With Gear integration the same
deck ran through to 36 ns, where it was stopped to free the CPU. The power note compares the
integration methods at the bench's step.

## Release on the reference

Three designs were tried. The third, the held prescaler with a direct release at S = 0, meets
the div bench at every N and corner, but it is kept as a candidate patch
(`doc/candidates/phase_alignment.patch`) and is not in the circuits: no loop has run with it, the
loop form that CI judges would need a run with it before it lands, and the C++ model still
releases on the first ring edge after the reference edge.

The counter takes `load` through a static flop clocked by `ref_cmos`, so it leaves its held
state on the first prescaler edge after a reference edge rather than after a logic clock edge.
The flop is static because the reference can stop while the counter must keep running for the
frequency count. In the held state only the second state bit depends on the release, so a
prescaler edge that comes close to the flop's output edge either releases the counter or leaves
it held for one more prescaler cycle, never a wrong state.

| port | direction | function |
|---|---|---|
| `ref` | in | `ref_cmos`; `load` is taken on its rising edge |

The `div` bench drives `ref` at the ring's locked period (N periods) and prints where e(N) of
the first select pulse lands against the nearest reference edge (`first_pulse_ps`, the largest
over N, and one line a case):

| corner | 3.6 GHz, N = 14 to 18 | fastest ring frequency, N = 14 to 18 | first_pulse_ps |
|---|---|---|---|
| slow | 997, 719, 997, 1553, 1275 ps | 789, 1789, 789, 1289, 1039 ps (4.0 GHz) | 1789 |
| tt | 997, 719, 997, 1552, 1275 ps | 926, 715, 927, 1350, 1138 ps (4.72 GHz) | 1552 |

(`signoff sim`, div, slow and tt, count_errors 0 and every other figure as before the change.) The
first pulse lands 2.6 to 7.2 periods after the reference edge, because the counter can only
start on a prescaler edge, and the free prescaler's phase against the reference is arbitrary.
The retimed release removes the logic's delay but not the granularity of four or five
periods, and injection still has to pull the pulse in.

Landing within one period needs the prescaler itself restarted from a known state on a ring
edge retimed from the reference: a CML flop on the ring clock takes the retimed `load`, the
prescaler's clock (or its first latch) is held until then, and the first prescaler edge then
comes a fixed number of ring periods after the reference edge, which the counter's first cycle
can absorb.

### Prescaler held until the retimed release

The second design does that. The counter's static flop on `ref_cmos` now drives an output
`hold`, which also sets the counter to state 00 through two pull-ups while it is high, so its
dynamic nodes cannot drift while the prescaler stops. A `cmos2cml` on the spare bias output
`ib17` (`xhold_conv`) takes `hold` to `presc45`, where a CML flop on the ring clock retimes it
and ORs it into the data of the second flop. While held the prescaler rests in state 010 or
011, the state just before `q` rises. The first ring edge after the release raises `q`, which
moves the counter from 00 to 10, so the counter's first cycle takes up the retiming, the hold
flop's period and the edge selector's latency.

| cell | port | direction | function |
|---|---|---|---|
| `counter` | `ref` | in | `ref_cmos`; `load` is taken on its rising edge |
| `counter` | `hold` | out | the retimed `load`, to `xhold_conv` |
| `presc45` | `hold_p`, `hold_n` | in | `hold` at CML level |

The `div` bench drives `ref` at the locked period and prints where e(N) of the released cycle
lands against the nearest reference edge, positive when it comes after it (`first_pulse_ps`,
the largest over N). With the first reference edge at 1.1 ns (`signoff sim`, div, at each
corner, count_errors 0):

| corner | 3.6 GHz, N = 14, 15, 17, 18 | 3.6 GHz, N = 16 | fastest ring, N = 14, 15, 17, 18 | fastest ring, N = 16 | first_pulse_ps |
|---|---|---|---|---|---|
| tt | -129 ps | +149 ps | +64 ps (4.72 GHz) | +276 ps | 276 |
| slow | -129 ps | +149 ps | +24 ps (4.0 GHz) | +274 ps | 274 |
| fast | -129 ps | +148 ps | -7 ps (5.94 GHz) | +161 ps | 161 |

Hand runs of the tt deck with the first reference edge at 1.03, 1.17 and 1.24 ns (ngspice
alone, count_errors 0) put e(N) between about -270 and +80 ps at 3.6 GHz and between -150 and
+135 ps at 4.72 GHz, within one period of the reference edge, except at N = 16, where it lands
up to about 355 ps after it. At N = 16 the first prescaler cycle divides by four and at the
other ratios by five. A second hold flop that also takes "S of 1 or more" would remove that
period, but the counter's mode changes too close to the release to carry it, so it needs a
static line from the counter. The hold flop's clock pair also loads the ring tap: at the slow
corner `sel_margin_td` fell from 0.67 to 0.59. By design values the change adds about 1.6 mW.

The same design with the power trims met the `div` bench at tt (`first_pulse_ps` 275.95,
`sel_margin_td` 0.81). A run of the first loop form at tt and fast with it was started and
stopped in its closed loop to free the machine for CI, so it has not run in a loop. The C++
model still releases on the first ring edge after the reference edge. The circuits, the div
bench's schedule and the behavioural stand-ins are kept as a patch against commit b5c13f2 in
`doc/candidates/phase_alignment.patch`.

### Direct release with no swallow cycle

**Cause.** The held state stands in for the counter's cycle 00, and the released prescaler cycle
is the counter's cycle 10. Every ratio with S of 1 or more would divide cycle 00 by five, so
from the first `q` rise to e(N) it takes N - 5 ring periods. With S = 0 (N = 16 here) every
cycle divides by four and the same stretch takes N - 4 periods, so e(N) lands one period later
against the same release. The prescaler cannot make a cycle of three, and the mode line
cannot add the period either, because the counter's mode changes within a ring period of the
release.

**Fix.** The release at S = 0 comes one period sooner instead. The counter gates `held` with its
own decode of S into two outputs. `hold` carries it when S is 1 or more and goes to the hold
flip-flop as before. `hold_direct` carries it when S is 0 and reaches the second flip-flop's OR
without that flip-flop, through a second `cmos2cml` (`xhold_direct_conv`, 0.2 mA, on the spare
bias output `ib10`). The other output stays low. Both outputs fall through one nMOS on
`held_b`, so their release edges match. At S = 0 the second flip-flop's master samples the
unretimed edge itself. A hold that comes right at its clock edge then moves the release by one
period, as at the hold flip-flop, and the master has half a period to settle before the first
and third flip-flops take Q2.

| cell | port | direction | function |
|---|---|---|---|
| `counter` | `hold` | out | retimed `load` when S is 1 or more, else low |
| `counter` | `hold_direct` | out | retimed `load` when S is 0, else low |
| `presc45` | `direct_p`, `direct_n` | in | `hold_direct` at CML level, ORed into the second flip-flop (`direct_n` unused) |

With the first reference edge at 1.1 ns (`signoff sim`, div, every corner, count_errors 0 at
each), e(N) now lands at the same place at every N:

| corner | 3.6 GHz, N = 14 to 18 | fastest ring, N = 14 to 18 | first_pulse_ps | sel_margin_td | run |
|---|---|---|---|---|---|
| tt | -129 ps | +64 ps (4.72 GHz) | 129.19 | 0.81 | div_tt |
| slow | +149 ps | +24 ps (4.0 GHz) | 148.77 | 0.60 | div_slow |
| fast | -129 ps | -7 ps (5.94 GHz) | 129.49 | 0.88 | div_fast |

The figures at each corner spread by less than 0.2 ps over N. At the slow corner and 3.6 GHz the
release now comes one ring edge later than with the second design at every N (+149 ps against
-129 ps). The two gates added on `held_b` load its minimum inverter, so `held_b` rises 61 ps
later and `hold` crosses at CML level 75 ps later than with the second design (hand runs
check/mine and check/cand, the slow deck at N = 14 and 3.6 GHz). That moves every window of
one period later by as much at this corner, and the bench's reference phase crosses a
sampling edge of the hold flip-flop. A wider inverter on `held_b` would take the delay back.

Hand runs of the same decks (ngspice alone, N = 16, and N = 17 where given, count_errors 0 in
every run) moved the first reference edge. N = 17 landed within 0.1 ps of N = 16 in each run.

| corner, ring | 1.03 ns | 1.10 ns (bench) | 1.135 ns | 1.17 ns | 1.24 ns | window from the flips |
|---|---|---|---|---|---|---|
| tt, 3.6 GHz | -59 ps | -129 ps | | -199 ps | +9 ps | -269 to +79 ps at most |
| tt, 4.72 GHz | -78 ps | +64 ps | | -6 ps | | -148 to +134 ps at most |
| slow, 4.0 GHz | +94 ps | +24 ps | -11 ps | +204 ps | +134 ps | -46 to +239 ps at most |
| fast, 5.94 GHz | +63 ps | -7 ps | | +91 ps | +21 ps | -77 to +161 ps at most |

Between two flips e(N) moves exactly as the reference edge does, and at a flip it moves by one
period, so the pair of points around each flip bounds the window of one period. Every window
lies within one period of the reference edge, but with little to spare at the extremes: 9 ps
at tt and 3.6 GHz below the edge, 7 ps at fast and 5.94 GHz and 11 ps at slow and 4.0 GHz
after it. The delay from `ref` to the release is fixed in time while the period changes with
corner and frequency, so no single delay centres all of these windows. The slow corner at 3.6
GHz and the fast corner at 3.6 GHz were run at the bench's phase only. The hand runs are in
the run folders sweep, sweep_slow and sweep_fast.

By design values the change adds 0.2 mA at vcc and the converter's divider and bias, about
0.7 mW, so the held prescaler now costs about 2.3 mW in all (the hold flip-flop 1.0 mW and two
converters at about 0.65 mW each). At S = 0 the hold flip-flop and its converter idle, and at S
of 1 or more the direct converter does.
