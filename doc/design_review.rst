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
     - ``ring`` bench (medium span and band overlap). The model cases (target near a
       neighbouring band, cold start at 125 C, the temperature ramp) are not built yet; the
       model stands in the pending list.
   * - R6
     - Carries raised loss of lock and overshot; a fine span of exactly two medium steps left
       no margin.
     - misses ``ramp_lock_loss``
     - A fine span of 2.1 medium steps from the medium unit cell, F = 0 after a carry until the
       next sign reversal, and loss of lock only when both DACs sit at one end or the sign sum
       passes a threshold above the ramp's bias.
     - ``tracker`` unit tests (carries at both ends, restart at 32, F = 0 until the next
       reversal); ``ring`` bench ``fine_span``. The ramp rows and the lock detector are not
       built yet.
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
     - Not built yet: ``ref_watch`` and its logic and model cases are in the pending list.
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
     - Built into ``bias``. The bench of a disable followed by an enable comes with the
       register block; it stands in the pending list.
   * - C2
     - After a reference outage the loop restarted at phase alignment without a frequency
       search, slipped past half a reference period and could set ``locked`` falsely.
     - misses ``ramp_lock_loss``
     - When the reference returns, restart at the medium search with injection off and the
       bank frozen, and enable injection only once the count error is below a quarter period
       a reference cycle.
     - Not built yet: the rule belongs to the sequencer and ``ref_watch``; the case stands in
       the pending list for the logic bench.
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
