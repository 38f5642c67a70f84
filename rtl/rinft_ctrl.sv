// Control logic of RINFT, from reset to tracking.
module rinft_ctrl #(
  parameter int BIAS_SETTLE_CYCLES = 8,    // startcfg reset value, 1 to 255
  parameter int ALIGN_CYCLES       = 4,    // 1 to 256
  parameter int PULL_IN_CYCLES     = 16    // startcfg reset value, 1 to 255
) (
  input  logic         clk_ctl,
  input  logic         rst_n,
  input  logic         div_half,
  input  logic         early,
  input  logic [3:0]   reg_addr,
  input  logic [15:0]  reg_wdata,
  input  logic         reg_we,
  output logic [15:0]  reg_rdata,
  output logic         en,
  output logic [2:0]   band,
  output logic [126:0] medium_therm,
  output logic [62:0]  fine_therm,
  output logic [3:0]   coarse,
  output logic [30:0]  dcdl_fine_therm,
  output logic         arm_t1,
  output logic         inject,
  output logic         load,
  output logic         m,
  output logic [2:0]   s,
  output logic         locked
);

  // RESET RELEASE
  // Asserted at once, released on clk_ctl so no flop sees it leave near an edge.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk_ctl or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // REGISTERS
  logic        enable, start, manual, short_window, dcdl_manual, free_run;
  logic [4:0]  n_code;
  logic [1:0]  gear_override;
  logic [2:0]  manual_band;
  logic [6:0]  manual_medium;
  logic [5:0]  manual_fine;
  logic [8:0]  manual_dcdl;
  logic        fine_write;
  logic [7:0]  bias_cycles, pull_in_cycles;
  logic [6:0]  lock_threshold, loss_threshold;
  logic [15:0] count;

  logic [3:0]  state;
  logic [1:0]  gear;
  logic        cal_failed, lock_lost, ref_lost;
  logic        lock_flag;
  logic        lost, lost_sync;
  logic [6:0]  medium_code;
  logic [5:0]  fine_code;
  logic [4:0]  dcdl_fine;
  logic        track_enable;

  regs #(
    .BIAS_SETTLE_CYCLES (BIAS_SETTLE_CYCLES),
    .PULL_IN_CYCLES     (PULL_IN_CYCLES)
  ) registers (
    .clk            (clk_ctl),
    .rst_n          (reset_n),
    .reg_addr,
    .reg_wdata,
    .reg_we,
    .reg_rdata,
    .enable,
    .n_code,
    .start,
    .manual,
    .gear_override,
    .short_window,
    .dcdl_manual,
    .free_run,
    .manual_band,
    .manual_medium,
    .manual_fine,
    .manual_dcdl,
    .fine_write,
    .lock_threshold,
    .loss_threshold,
    .bias_cycles,
    .pull_in_cycles,
    .tracking       (track_enable),
    .locked         (locked),
    .lock_lost      (lock_lost || lost),
    .cal_failed,
    .ref_lost       (ref_lost || lost),
    .state,
    .gear,
    .band,
    .medium_code,
    .fine           (fine_code),
    .coarse,
    .dcdl_fine,
    .count
  );

  // SEQUENCER
  logic       inject_state, manual_run;
  logic       start_band, start_medium, full_medium, search_stop;
  logic       tic_clear, tic_start, tic_done;
  logic       lock_loss, capture_failed, track_stuck, watch;
  logic       search_medium_phase, search_done, search_failed, search_close;

  sequencer #(
    .ALIGN_CYCLES (ALIGN_CYCLES)
  ) control (
    .clk          (clk_ctl),
    .rst_n        (reset_n),
    .enable,
    .start,
    .manual,
    .n_code,
    .bias_cycles,
    .pull_in_cycles,
    .free_run,
    .manual_run,
    .state,
    .en,
    .load,
    .inject       (inject_state),
    .m,
    .s,
    .start_band,
    .start_medium,
    .full_medium,
    .search_stop,
    .search_medium_phase,
    .search_done,
    .search_failed,
    .search_close,
    .tic_clear,
    .tic_start,
    .tic_done,
    .track_enable,
    .gear,
    .lock_loss,
    .capture_failed,
    .stuck          (track_stuck),
    .watch,
    .ref_lost_now (lost_sync),
    .cal_failed,
    .lock_lost,
    .ref_lost
  );

  // BAND AND MEDIUM SEARCH
  logic [2:0]  search_band;
  logic [6:0]  search_medium;
  logic        count_start, long_window, count_done;
  logic        search_count_start, search_long_window, lock_count_start;

  band_search search (
    .clk          (clk_ctl),
    .rst_n        (reset_n),
    .start_band,
    .start_medium,
    .full_medium,
    .stop         (search_stop),
    .m,
    .band         (search_band),
    .medium_code  (search_medium),
    .medium_phase (search_medium_phase),
    .done         (search_done),
    .failed       (search_failed),
    .close        (search_close),
    .count_start  (search_count_start),
    .long_window  (search_long_window),
    .count,
    .count_done
  );

  // The search is idle while the tracker runs, so the lock detector then takes the counter
  // for its capture check, in long windows.
  assign count_start = search_count_start || lock_count_start;
  assign long_window = search_long_window || track_enable;

  freq_cmp counter (
    .clk         (clk_ctl),
    .rst_n       (reset_n),
    .div_half,
    .start       (count_start),
    .long_window,
    .count,
    .done        (count_done)
  );

  assign band = manual_run ? manual_band : search_band;

  // COMPARATOR CONTROL
  logic t1_valid, t1_early;

  tic_ctrl comparator (
    .clk        (clk_ctl),
    .rst_n      (reset_n),
    .clear      (tic_clear),
    .start      (tic_start),
    .early,
    .load       (manual_run && dcdl_manual),
    .load_code  (manual_dcdl),
    .coarse,
    .fine       (dcdl_fine),
    .fine_therm (dcdl_fine_therm),
    .arm_t1,
    .t1_valid,
    .t1_early,
    /* verilator lint_off PINCONNECTEMPTY */
    .searching  (),
    /* verilator lint_on PINCONNECTEMPTY */
    .done       (tic_done)
  );

  // TRACKING AND LOCK
  tracker track (
    .clk            (clk_ctl),
    .rst_n          (reset_n),
    .enable         (track_enable),
    .t1_valid,
    .t1_early,
    .hold_acquire   (gear_override == 2'd1 || gear_override == 2'd3),
    .freeze         (gear_override == 2'd2),
    .single_start   (gear_override == 2'd3),
    .locked         (lock_flag),
    .medium_preset  (manual_run ? manual_medium : search_medium),
    .fine_preset    (manual_run ? manual_fine : 6'd32),
    .fine_load      (fine_write),
    .fine_load_code (manual_fine),
    .medium_code,
    .fine_code,
    .medium_therm,
    .fine_therm,
    .gear,
    .stuck          (track_stuck)
  );

  lock_det lock_detector (
    .clk            (clk_ctl),
    .rst_n          (reset_n),
    .clear          (!track_enable || gear == 2'd0 || gear == 2'd3),   // medium and halving gears
    .t1_valid,
    .t1_early,
    .lock_threshold,
    .loss_threshold,
    .short_window,
    .medium_code,
    .fine_code,
    .m,
    .count,
    .count_done,
    .count_start    (lock_count_start),
    .locked         (lock_flag),
    .lock_loss,
    .capture_failed
  );

  // REFERENCE WATCH
  // inject and locked drop on the div_half flag itself, because clk_ctl has
  // stopped with the reference.
  ref_watch watcher (
    .clk       (clk_ctl),
    .rst_n     (reset_n),
    .div_half,
    .watch,
    .lost,
    .lost_sync
  );

  logic lock_pin;

  always_ff @(posedge clk_ctl or negedge reset_n)
    if (!reset_n) lock_pin <= 1'b0;
    else          lock_pin <= lock_flag && track_enable;

  assign inject = inject_state && !lost;
  assign locked = lock_pin && !lost;

endmodule
