# Logic bench

The logic bench runs `rinft_ctrl` in the loop model and checks what the logic does through the
model's C interface alone: the register port, the lock pin, T1 - T0, temperature and the
reference. Each case builds a fresh model from a parameter file in `tests/cases/logic/` and
prints `PASS name` or `FAIL name: reasons`. The bench ends with `failures` and `cases`, and it
exits non-zero only when it cannot build or open the model.

`benches/logic/run.sh [BUILD]` builds the Verilated logic and the model with `model/Makefile`,
then the bench, under `BUILD` (by default `$SIGNOFF_DIR/logic-bench`, or `build/logic-bench`
from `make logic-bench`). Under signoff it is the command bench `logic`.

The DCDL of every parameter file but `dcdl_drift` has the same delay at every temperature, so
the other cases see the stored code move only with the ring.

Neither `en` nor `inject` is on the C interface, so the sequencer state stands for them. A
restart after `en` was low must pass bias settle again, and a calibration that fails must never
reach phase alignment or a later state.

| case | parameters | checks |
|---|---|---|
| `cold_start_n14` to `_n18` | `nominal`, 27 C | lock pin within 20 us of the start write, then 5 us with the pin held, \|T1 - T0\| at most 8 ps and status in tracking with no fault flag |
| `calibration_n19`, `_n13` | `nominal` | calibration failed and state 9 after 40 us, lock never set, states 4 to 8 never reached |
| `calibration_bands_miss` | `bands_miss` | the same, with a ring whose bands cannot reach N = 16 |
| `reach_short_dac_end` | `reach_short`, N = 16 | bank and medium searches pass but the DACs end 4.4 ps of period short: within 40 us calibration failed (state 9) or lock lost, lock pin and locked bit never set, polled every reference cycle |
| `false_lock_beyond_capture` | `beyond_capture`, N = 16 | the same with 16.4 ps short, beyond the select pulse's pull, where the comparator's signs follow the ring's slips and nearly balance |
| `temperature_ramp` | `nominal`, N = 16 | -40 to 125 C and back in 2 ms after lock at -40 C: carries both ways, every other code change a single fine step, no fine step in the two decisions after a carry and then a fine step at every decision until the first step back, bank unchanged, lock pin never dropped |
| `temperature_ramp_slow_settle` | `slow_settle`, N = 16 | the same, with tuning currents that settle as slowly as the model bench measures them at the slow corner (4.6 and 7.5 ns) |
| `temperature_ramp_dcdl_drift` | `ramp_drift`, N = 16 | the same, with the DCDL of `dcdl_drift`, whose stored T0 moves to new pairs of codes through the ramp |
| `dcdl_drift_hot_start` | `dcdl_drift`, N = 16 | lock at 125 C, then to -40 C and back in 2 ms with a DCDL that grows 12.5 % over the range: the DCDL code carries from fine 31 into the next coarse code at fine 21 (or from 0 at fine 10), never changes its coarse code otherwise, \|T1 - T0\| stays within 8 ps while locked and the lock pin never drops |
| `lock_loss_dac_end` | `dac_end`, N = 16 | -40 to 125 C in 4 ms: lock held until medium and fine are both 0, dropped within 100 ns of that, and at 125 C still lost with lock lost set and the codes at 0 |
| `reference_return` | `nominal`, N = 18 | reference stopped for 2 us after lock at -40 C, back at 125 C: lock pin low within four halved prescaler cycles of the last logic clock edge, reference lost in status, then the medium search with the bank kept, a count within 64 M / (4 N) of 64 M before phase alignment, and lock within 20 us of the return |
| `enable_restart` | `nominal`, N = 16 | enable cleared through `ctrl` while locked: idle state and lock pin low for 2 us; enable and start again: bias settle and band search, lock within 20 us, tracking |
| `registers` | `nominal`, N = 16 | addresses 0x7 to 0xf read 0, `lockcfg` and `startcfg` read back, start reads 0, writes to `count`, `status` and the DCDL code change nothing, code writes outside manual mode are not taken, a manual start with frozen codes runs the written codes without a search and locks once released, control words 0, 13, 19 and 31 are refused with calibration failed, and a valid start afterwards locks |

The ramp polls the codes every 5 ns. T1 decisions come every 20 ns, so each code change between
two polls is one decision, and a change of more than one fine unit that is not a carry (fine
from 63 or 0 to 32 with medium one step on) is a halving step. A fine step within 45 ns of a
carry falls in the two decisions that the tracker ignores, and the first step must come within
70 ns.
