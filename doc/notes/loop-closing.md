# Closing the loop

We closed the loop three times: first with event models of every block around the real logic,
then in ngspice with behavioural stand-ins, then swapping the stand-ins for transistors. The
notes below are the failures met on the way, each with its cause and fix.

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
in. With the transistor counter and edge selector the first pulse lands about 2.3 ns from the
edge and the phase is pulled in within the nine cycles of the DCDL search, which compares free
periods only and is not disturbed by it. Phase alignment proper comes with the sequencer.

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
alone with its inputs at the values found, and passes both as `.nodeset` to the whole deck.

**Open loop with the timing cells left out.** The open-loop runs that find the presets need no
edge selector or comparator, so they leave them out and hold the select pair at the level that
passes the ring. The period agrees with the whole deck within 0.01 ps at the typical corner.
