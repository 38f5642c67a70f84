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

The ramp on the parameters that the model bench measures still loses lock (8 times at the
typical corner in the CI run of commit dcd5afb), and raising the loss threshold to 56 or 63
leaves 8 and 7 losses (hand runs of `rinft_model ramp` on that run's parameter file). Whole
windows of 64 decisions of one sign occur there, so the threshold is not the cause. This is
still open in the pending list.
