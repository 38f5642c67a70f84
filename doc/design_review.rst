Design review findings
======================

The plan was reviewed before any design work by reviewers who worked concrete cases through
it. A second set of cases came from a later reading of the plan and the specification. Each
finding below is listed with the case that shows it, how much it matters, what was done about it
and the test or run that covers it. Where that test does not exist yet, the entry says so.

Severity: *blocks* means the loop cannot lock or a row cannot be met; *misses* means a row
is missed; *risk* means a row can be missed at some corner, temperature or control word.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The logic sampled the detector after it had been cleared, and the decision at the
       sampling edge had less time than the clock insertion at the fast corner. The DCDL search
       would rail.
     - blocks
     - Only the reference edge in the middle of a logic cycle is compared. ``bbpd`` holds its
       decision on the rising edge of NOR(reference, ``clk_ctl``), the reference falling edge
       in the second half of the logic cycle. The logic samples the held decision on its next
       edge and changes ``arm_t1`` and the DCDL code right after it. The capture pulses end on
       their own a few periods later, so no reset is needed.
     - ``loop`` bench: ``setup_ns``, ``hold_ns`` of ``early`` around ``clk_ctl`` and
       ``quiet_ns`` from ``arm_t1`` to a compared edge. ``tic_ctrl`` unit test of the decision
       applied one edge late.
   * - R2
     - A select pulse of plus or minus three stage delays ended on the mux ring input's own
       transition, so a late retiming stored T0 15 ps long and tracking settled at 15 ps.
     - misses ``t1_t0``, ``spur``
     - The pulse is timed at the mux inputs, two stage delays either side of the ring input's
       transition for e(N), a width of half a period. Both select flops sample a level that
       rises at e(N-1): with a one-period token ending at e(N), an early injected edge ends the
       token before the second flop samples it and the pulse stretches by half a period.
     - ``loop`` bench: ``select_end_margin_ps``, rows ``select_width``, ``select_cover``,
       ``t1_t0`` and ``spur``; ``div`` bench checks the pulse against the ring-input
       transition at every N.
   * - R3
     - ``last`` crossed about one ring period of CMOS path, so retiming by ring phases alone
       picked a different ring edge as e(N) where that delay crossed a period.
     - blocks
     - ``last`` comes from the counter during the second-last prescaler cycle, which gives the
       CMOS path a whole prescaler cycle of setup, and is latched on the prescaler edge. A CML
       chain clocked by the output then counts from the prescaler edge that opens the next
       reference cycle; e(N) is the second output edge after it.
     - ``div`` bench, row ``divider_count`` at N = 14 to 18 and every corner.
   * - R4
     - At N = 15 every prescaler cycle divides by five, and a fixed count of four put the
       pulse on e(14).
     - blocks
     - ``edge_sel`` counts from the prescaler edge that opens a reference cycle, not from the
       start of the final cycle, so the modulus of the final cycle never enters the count and
       N = 15 needs no special case. ``counter`` still drives ``last_five``; ``edge_sel`` does not
       use it.
     - ``div`` bench at N = 15 (``divider_count``).
   * - R5
     - One bank code could not hold the target over temperature with a mid-code binary search
       and a 10% medium DAC.
     - misses ``lock_time``, ramp rows
     - The bank nearest the target at mid-code is kept; the medium DAC spans at least 25% of
       the period with 127 units and budgets 4.5% of drift.
     - ``ring`` bench (medium span and band overlap); the model bench's cold starts at every N
       and at -40, 27 and 125 C, and its temperature ramp.
   * - R6
     - Carries raised loss of lock and overshot; a fine span of exactly two medium steps left
       no margin.
     - misses ``ramp_lock_loss``
     - A fine span of 2.1 medium steps from the medium unit cell, F = 0 after a carry until the
       next sign reversal, and loss of lock only when both DACs sit at one end or the sign sum
       passes a threshold above the ramp's bias.
     - ``tracker`` unit tests (carries at both ends, restart at 32, F = 0 until the next
       reversal); ``ring`` bench ``fine_span``; ``lock_det_tb``; the model bench's ramp rows
       and the logic bench's ``temperature_ramp`` and ``lock_loss_dac_end`` cases.
   * - R7
     - The transistor loop did not fit in CI at the planned cost per time step.
     - blocks CI
     - The run uses the acquisition gear from presets that the bench finds in short open-loop
       runs of the same deck, and stops after the lock window.
     - ``loop`` bench prints ``sim_time_ns``, ``cpu_loop_s`` and ``cpu_total_s``. In the CI run
       of commit fb0b816 the typical corner took 4659 s of CPU for 500 ns, presets included,
       and the whole of CI 101 minutes: over the 30 minutes a corner at which the two-run form
       should take its place. The two-run form is not built yet; it stands in the pending
       list.
   * - R8
     - The prescaler was benched below the ring frequencies that band search reaches.
     - risk
     - The ``div`` bench also counts at the fastest ring frequency of its corner.
     - ``div`` bench, ``divider_count``.
   * - R9
     - A lost reference left the lock flag set while select pulses kept forcing the output.
     - risk
     - ``ref_watch``, clocked by the halved divider output, drops ``inject`` and the lock flag.
     - ``ref_watch_tb`` (outage seen within four quiet div_half cycles, no false flag from 4.0
       to 1.6 ns) and the logic bench's ``reference_return`` case in the model.
   * - R10
     - Single-level tails at 2.625 V could put more than BVCEO (1.6 V) across an npn.
     - risk
     - Degeneration and cascodes where needed; every bipolar block is checked at the fast
       corner.
     - ``ring``, ``div`` and ``loop`` benches print ``vce_max_v``.
   * - C1
     - Clearing ``enable`` turned off the bias of ``refrx``, so ``clk_ctl`` stopped and the
       register write that sets ``enable`` again could never be taken.
     - blocks
     - ``bias`` keeps its core and the outputs of ``refrx`` and the reference converter on
       whenever the supplies are present; ``en`` gates only the other tails. The reference
       halver is CMOS and always powered.
     - Built into ``bias``. The logic bench's ``enable_restart`` case clears ``enable`` and sets
       it again through the registers with ``clk_ctl`` running, and the loop relocks in the
       model.
   * - C2
     - After a reference outage the loop restarted at phase alignment without a frequency
       search, slipped past half a reference period and could set ``locked`` falsely.
     - misses ``ramp_lock_loss``
     - When the reference returns, restart at the medium search with injection off and the
       bank frozen, and enable injection only once the count error is below a quarter period
       a reference cycle.
     - Logic bench ``reference_return``: an outage from -40 C that returns at 125 C restarts at
       the medium search with the bank kept, injects only with the count within 2 of 64 M, and
       relocks (7.4 us in the model).
   * - C3
     - The ten-cycle fallback run started in lock and could only show a correction of 2 ps,
       so it would pass ``t1_t0`` and ``spur`` with an injection offset of 12 ps.
     - misses ``t1_t0``, ``spur``
     - The closed loop runs whole on transistors at N = 16 (3.2 GHz), from a start 20 ps or
       more away from lock, and ``t1_t0`` and ``spur`` are taken over its last compared
       cycles against the mean free period, so a disturbed first period shows. The fallback is
       not used. At the typical corner (run guess) the period after the forced edge came out
       1.3 ps longer than the free period, and the detector saw T1 - T0 + 1.2 ps in all.
     - ``loop`` bench. In the CI run of commit fb0b816 it locked at the typical corner
       (``t1_t0`` 6.87 ps, ``spur`` -37.1 dBc) and at the fast corner (7.96 ps, -36.3 dBc). Its
       operating point fails at the slow corner, so ``lock_corners``, ``t1_t0`` and ``spur``
       stand in the pending list for that corner.
   * - R11
     - The loop was judged while still slewing: at the typical corner T1 - T0 walked from +7
       toward +2 ps through the 16 judged cycles, so ``t1_t0`` measured the slew.
     - misses ``t1_t0``
     - ``rinft_ctrl`` acquires in fine steps of 16 that halve at every reversal, and the new form
       of the loop bench (``benches/loop/run.py``, ``rinft_ctrl`` in d_cosim) runs until the
       fine gear dithers and judges only the dither (``rinft_meas loop --gate``).
     - ``tracker_tb`` (halving gears). The new form has not locked yet: its typical run reached
       acquisition at 518 ns and was stopped at 712 ns (doc/notes/loop-closing.md). CI still
       judges the first form, whose window is fixed; ``t1_t0`` stays pending.
   * - R12, R18
     - The slow corner never started: the operating point of ``edge_sel`` failed at 125 C.
     - blocks ``lock_corners``
     - The failure comes only with the clock inputs exactly balanced, the ring's symmetric DC
       point that the hint deck solved, and not from a device (doc/notes/edge_sel.md). The new
       form starts from a supply ramp with no hints and no held logic outputs.
     - Hand runs: ``edge_sel`` from a supply ramp at the slow corner, and the new form at the
       slow corner (run s1, 260 ns, through phase alignment to the pull-in). The form that CI
       runs still uses hints. Where the hint of ``edge_sel`` alone fails with balanced ring taps,
       it is solved again with the taps split by 50 mV; at the slow corner the closed loop then
       starts, and stops at 14.0 ns as the first select pulses rise, with trapezoidal
       integration plain or damped (xmu 0.45). With Gear it runs through that point (hand runs
       fs1). ``lock_corners`` stays pending.
   * - R13
     - A medium step settled in 37.5 ns and a 32-code jump in 77.8 ns, because the tuning mirror
       gates were driven by diodes under 1 mS.
     - risk
     - Steered DAC units that always run, a faster ``itune`` line and a fixed ``idp`` less a
       copy of ``icc`` were tried in three passes (doc/notes/bias.md). The third meets 3 ns at
       every step at the typical and fast corners and on ``icc`` at the slow corner, where
       ``idp`` takes 3.6 ns after a 32-code jump. It is not in the product yet: the ring bench
       barely fits its time with the larger DACs, and no loop has run on it. ``SETTLE_DECISIONS`` is 0,
       so ``rinft_ctrl`` ignores no decision after a medium step of the medium gear. It does
       ignore the two T1 decisions after a carry, because with the product's bias the two DACs
       step in opposite directions and settle at 4.2 and 6.8 ns (typical), and the first
       comparison after a carry saw a false reversal; that caused every loss of lock in the
       model's ramp (doc/notes/logic.md). The first form keeps its own tracker, which ignores
       one decision after every medium step.
     - The third pass's ``tune`` bench (``signoff sim`` at tt, slow and fast) and ring bench at
       tt, outside the product; ``tuning_settle`` stands in the pending list.
   * - R14
     - CI took 76 to 101 of its 120 minutes.
     - blocks CI
     - The locked rows list the loop first, so its runs start at once.
     - The CI time of each landing: 85 minutes on 8 cores for commit dcd5afb, the typical
       loop taking 4191 s of CPU; 106 minutes for commit b5c13f2 (typical loop 4188 s of CPU),
       with ``make lock`` and hand runs beside it.
   * - R15
     - Power stood at 56.8 mW against the plan's 45.7 mW, with no breakdown.
     - risk
     - A power bench (``make power``) feeds every block's supply pins through its own 0 V
       source in a bench-only copy of the top level: 56.76 mW at the typical corner against the
       loop's 56.83 mW. The largest excess was the level converters, which the plan's budget
       does not carry. The unused converter of the five-cycle flag is gone, and the ``arm`` and
       ``inject`` converters run at 50 uA, which gives 55.20 mW (doc/notes/power.md).
     - ``doc/power.md`` from ``make power``; the ``div`` bench at the three corners and the
       first loop form at the typical and fast corners with the trims (locked, 55.23 and
       57.13 mW). That form stopped on plain trapezoidal integration with the trims and now
       runs with ``xmu=0.45``. The unused tap followers of stages 1 to 3 remain, with
       ``power_breakdown`` pending.
   * - R16
     - The lock plot was drawn by a hand-written PNG encoder with a bitmap font.
     - style
     - ``doc/plot_lock.py`` draws with matplotlib (Debian's ``python3-matplotlib``, which CI
       installs).
     - ``doc/lock_tt.png``, drawn by ``make lock`` on a fresh clone of commit 7642978.
   * - R17
     - The whole typical loop does not fit the 30 minutes a corner.
     - blocks CI if it grows
     - With ``rinft_ctrl``'s sequence the whole typical run is about 800 ns, 120 to 130 CPU
       minutes, over the bench's limit. The loop bench writes short counts and the DCDL code
       through the register port, and takes the two-run form at the slow and fast corners
       (R24, R25).
     - Not covered yet (R25). CI keeps the first form at the typical corner, 59 to 78 CPU
       minutes.
   * - R19
     - An interpolated balance code passes ``t1_t0`` by construction.
     - misses ``t1_t0``, ``spur``
     - Replaced by R24. The walk to the transistors' own trip point cost over 500 ns a run.
     - See R24.
   * - R20
     - Halving steps after a carry overshoot balance by up to 14 fine units.
     - misses ``ramp_t1_t0``
     - After a carry the tracker takes single steps until the next reversal, and that reversal
       takes no step. A halving step that would pass a fine end stops at the end, so only a
       decision taken at the end carries.
     - ``tracker_tb`` (a tracker that halves after a carry fails it at 14 units), the logic
       bench's ``temperature_ramp`` and ``temperature_ramp_slow_settle`` cases, the model
       bench's ``ramp_lock_loss`` (0 at every corner, ``signoff sim`` of the model bench at tt,
       slow and fast) and the logic fault ``tracker_carry_acquire``.
   * - R21
     - Phase alignment cannot move the free ring's phase, so the first pulse needs a pull-in.
     - risk
     - ``rinft_ctrl`` holds the DCDL search and T1 decisions for 16 logic cycles of pull-in. A
       counter that takes ``load`` on a reference edge, and then a prescaler held until a flop
       on the ring clock releases it, were tried; neither is in the product yet.
     - The logic bench's cold starts at N = 14 to 18 in the model. The held prescaler's ``div``
       bench puts the first pulse within about one period of the reference edge except at
       N = 16 (``signoff sim``, div, tt, slow and fast; doc/notes/edge_sel.md). It has not run
       in a loop (``phase_alignment`` in the pending list).
   * - R22
     - ``make lock`` ran 55 minutes with no word of progress and exited before its plot.
     - blocks the first command
     - ``make lock`` runs the loop bench alone, not under signoff, draws its plot and fails only
       when the loop does not lock. The first form prints each open-loop run, and through its
       closed loop the bench logic prints a progress line every 25 ns of simulated time (step,
       gear and codes), which the bench relays against the run's end.
     - ``make lock`` on a fresh clone with an empty HOME: on commit 3e7c876 it stopped in its
       closed loop at 28.4 ns (the power trims on plain trapezoidal integration) and exited 2 after 25 minutes
       without a plot; on commit 7642978 it locked (t1_t0 6.68 ps, spur -37.1 dBc, 56.8 mW), drew ``doc/lock_tt.png`` and exited 0 after 92 minutes of wall time (82 CPU minutes, next to a run of ``.ci/run``). On commit b5c13f2 it printed a progress line every 25 ns of its closed loop, locked (t1_t0
       5.54 ps, spur -40.3 dBc, 55.2 mW), drew ``doc/lock_tt.png`` and exited 0 after 79 minutes
       of wall time, next to a run of ``.ci/run``.
   * - R23
     - A transistor start computed from a run with another integration setting lands tens of
       ps of T1 - T0 from lock (Gear at 12.5 ps lengthens the period by 5.5 ps, 88 ps of
       T1 - T0 at N = 16).
     - blocks ``lock_corners``
     - The loop bench states one integration setting a corner and takes the ring period and
       the stored DCDL code from open-loop runs of its own deck with that setting
       (``free_run`` and gear override 2 through the register port). At the slow and fast
       corners the model's ring and DCDL are fitted to that run before the settling run.
     - ``open0_t0_ps``, ``open0_dcdl`` and ``start_t1t0_ps`` of the loop bench. Hand runs: the
       typical start landed at +18.0 ps against the 20 aimed at (run tt2), the slow and fast
       runs started at -1.7 and +0.2 ps (runs slow3 and fast3). Not in CI yet.
   * - R24
     - Walking the slow and fast transistor runs to their own trip point cost over 500 ns a
       run, and no figure came out.
     - blocks CI
     - Ten reference cycles of single-step tracking from the settling run's codes, then a fine
       step of 16 units toward mid-range through the ``fine`` register, whose following code
       changes must oppose it.
     - ``step_units``, ``step_moves`` and ``step_opposed`` of the loop bench at slow and fast.
       Hand runs slow3 and fast3: both code changes after the step opposed it at each corner,
       with 0 count errors. Not in CI yet.
   * - R25
     - CI took 105 of its 120 minutes, and the loop it judges drives the blocks from a
       bench-side copy of the first tracker.
     - blocks CI
     - One loop bench with ``rinft_ctrl`` whose start is written through the register port
       alone (``benches/loop/run.py``); the two-run wrapper and its deposits are removed.
     - Not met: the bench's first runs take about 85 minutes a corner (two open-loop runs of
       about 380 ns at 6.7 to 7.8 CPU-s a ns before the closed run), so CI still judges the
       first form; ``rinft_ctrl_loop`` in the pending list.
   * - R26
     - ``outbuf``'s cascodes forward-bias by 0.54 V at the slow corner, and the trapezoidal
       rule stops there.
     - risk
     - Cascode bases 0.1 V below ``vcc`` from an rppd divider and four-emitter cascodes: 0.33 V
       at most on the cascodes and 0.38 V on the input pair at the slow corner. The rule still
       stops at the slow corner's first select pulse, so that corner integrates with Gear.
     - ``benches/outbuf.sp`` at tt, slow and fast; ``vbc_max_v`` of the loop bench. The ring
       stages' input pairs reach 0.55 V at the slow corner (``ring_vbc``), and the buffer's
       swing spreads from 262 to 366 mV (``outbuf_swing``), both pending.
   * - R27
     - The third settling pass triples the DACs, and 3 ns does not remove the partly settled
       comparison either.
     - risk, CI
     - The 3 ns target is retired. The DAC units stay two devices each. The bias steers its
       gated outputs into dump diodes, so the tails settle within 2 ns of ``en``.
     - ``settle_en_ns`` of the tune bench (1.3, 1.8 and 1.1 ns at tt, slow and fast) and the
       ring rows at every corner, ``signoff sim`` hand runs. The loop deck's CPU a ns with the
       new bias is not measured yet.
   * - R28
     - CI's typical loop still ends while slewing.
     - misses ``t1_t0``
     - The loop bench's typical run goes on to the dither and ten logic cycles of it.
     - Not met in CI: CI still judges the first form (``rinft_ctrl_loop``).
   * - R29
     - Bias settle, alignment and pull-in cost 35 to 45 CPU-minutes before a decision counts.
     - blocks CI
     - Bias-settle and pull-in counts written through ``startcfg``, tails that settle within
       2 ns of ``en``, the trapezoidal rule at the typical and fast corners, and every run
       printing its simulated ns and CPU.
     - The loop bench's ``sim_ns``, ``cpu_s`` and ``cpu_s_per_ns``. Phase alignment, which
       would shorten the pull-in, is kept as a candidate (R21).
   * - R30
     - A DCDL code from the model's linear fit lies about ten codes from the transistor
       DCDL's own, and the ten cycles then follow the DCDL error.
     - blocks ``lock_corners``
     - The stored code comes from the deck's own open-loop run, and the model's DCDL offset is
       moved onto it before the settling run.
     - ``start_dcdl`` against ``dcdl_calibrated_min`` and ``dcdl_calibrated_max`` of the loop
       bench: 53 against 52 to 53 at slow (run slow3), 312 against 310 to 311 at fast (run
       fast3), by hand.
   * - R31
     - A fine step compared at F = 5 measures only the DAC gain, and a step of +16 from fine
       47 or above wraps.
     - misses ``model_agreement``
     - Gear override 1 holds single steps. The typical corner compares the whole acquisition
       and the slow and fast corners the eight cycles after a step toward mid-range, less the
       pre-step mean, each against the model's replay of the same register writes
       (``rinft_model PARAMS writes FILE``).
     - ``model_error_pct`` of the loop bench at every corner: 27.0 % at slow and 27.4 % at fast
       (runs slow3 and fast3), 89 % for the typical acquisition of run tt2, all over the 20 %
       limit; not in CI yet.
   * - R32
     - A DCDL code stored at 125 C runs out of fine range as the die cools: 23.5 ps of T1 - T0.
     - misses ``ramp_hot_t1_t0``
     - The fine code carries into the coarse code, calibrating until settled.
     - ``ramp_hot_t1_t0``, ``dcdl_drift_hot_start``, ``tic_ctrl`` testbench.
   * - R33
     - A carry or a new stored T0 pair leaves the code units outside the comparator's window;
       the sign sum reaches 50.
     - misses ``ramp_sweep_lock_loss``
     - 16 like signs in the tracking gear fall back to single steps.
     - ``ramp_sweep_lock_loss``, ``temperature_ramp_dcdl_drift``, ``tracker_tb``.
