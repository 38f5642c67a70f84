`timescale 1ns/1ps
// Testbench for the lock detector on the 64-decision sign history.
module lock_det_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       clear = 1'b0;
  logic       t1_valid = 1'b0;
  logic       t1_early = 1'b0;
  logic [6:0] lock_threshold = 7'd16;
  logic [6:0] loss_threshold = 7'd40;
  logic       short_window = 1'b0;
  logic [6:0] medium_code = 7'd64;
  logic [5:0] fine_code = 6'd32;
  logic       m = 1'b1;
  logic [15:0] count = 16'd0;
  logic       count_done = 1'b0;
  logic       count_start;
  logic       locked, lock_loss, capture_failed;

  lock_det dut (.*);

  wire [2:0] outputs = {locked, lock_loss, capture_failed};   // Icarus 13 reads $isunknown of a concatenation as 1

  // FREQUENCY COUNTER
  // A window ends 20 cycles after its start with the count set here, on target by default.
  int window_count = 512;
  int windows = 0;
  int capture_fails = 0;

  always @(posedge clk) if (capture_failed) capture_fails++;

  // A start restarts the window, as in freq_cmp.
  int window_timer = -1;

  always @(negedge clk) begin
    count_done = 1'b0;
    if (count_start === 1'b1) begin
      window_timer = 20;
    end else if (window_timer > 0) begin
      window_timer--;
    end else if (window_timer == 0) begin
      count = 16'(window_count);
      count_done = 1'b1;
      windows++;
      window_timer = -1;
    end
  end

  always #5 clk = !clk;

  // CHECKS
  int passed = 0, failed = 0;
  int errors;
  int losses = 0;

  always @(posedge clk) if (lock_loss) losses++;

  `include "cases.svh"

  // REFERENCE MODEL
  bit model_history[$];
  bit model_locked;
  int model_losses;

  function automatic int model_sum();
    int sum = 0;
    foreach (model_history[k]) sum += model_history[k] ? 1 : -1;
    return sum;
  endfunction

  function automatic void model_decide(input bit up);
    int sum, ups;
    bit at_end, both;
    model_history.push_back(up);
    if (model_history.size() > 64) void'(model_history.pop_front());
    sum = model_sum();
    ups = 0;
    foreach (model_history[k]) ups += model_history[k];
    both = ups > 0 && ups < model_history.size();
    at_end = (medium_code == 127 && fine_code == 63) || (medium_code == 0 && fine_code == 0);
    if (sum < 0) sum = -sum;
    if (model_locked && (sum > loss_threshold || at_end)) begin
      model_locked = 0;
      model_losses++;
    end else if ((model_history.size() == 64 || short_window) && both && sum <= lock_threshold && !at_end) begin
      model_locked = 1;
    end
  endfunction

  // STIMULUS
  // A decision, then a cycle for the lock flag to follow it
  task automatic decide(input bit up);
    @(negedge clk);
    t1_valid = 1'b1;
    t1_early = up;
    @(negedge clk);
    t1_valid = 1'b0;
    model_decide(up);
    @(negedge clk);
  endtask

  task automatic restart();
    @(negedge clk) clear = 1'b1;
    @(negedge clk) clear = 1'b0;
    model_history.delete();
    model_locked = 0;
    losses = 0;
    model_losses = 0;
  endtask

  // TESTS
  initial begin
    static int seed = 11;

    $timeformat(-9, 1, " ns", 0);

    // Reset
    begin_case();
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #1 check(outputs === 3'b000, "outputs in reset");
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    end_case("reset");

    // Alternating signs lock only once the window is full
    begin_case();
    restart();
    for (int k = 1; k <= 64; k++) begin
      decide(k % 2);
      check(locked == (k == 64), $sformatf("locked %0d after %0d decisions", locked, k));
    end
    end_case("lock_after_full_window");

    // One sign alone never locks, whatever the threshold
    begin_case();
    restart();
    lock_threshold = 7'd127;
    repeat (80) decide(1);
    check(!locked, "locked on one sign");
    lock_threshold = 7'd16;
    end_case("both_signs_needed");

    // Lock threshold: a sum of 16 locks, 18 does not
    begin_case();
    restart();
    for (int k = 0; k < 64; k++) decide(k < 18 ? 1 : k % 2);
    check(!locked, $sformatf("locked with a sum of 18"));
    restart();
    for (int k = 0; k < 64; k++) decide(k < 16 ? 1 : k % 2);
    check(locked, $sformatf("not locked with a sum of 16"));
    end_case("lock_threshold");

    // Loss when the sum passes 40, sticky pulse counted once
    begin_case();
    restart();
    for (int k = 0; k < 64; k++) decide(k % 2);
    check(locked, "not locked");
    for (int k = 1; k <= 50; k++) begin
      decide(1);
      // sum rises by 2 each time a down leaves the window
      check(locked == (model_sum() <= 40), $sformatf("locked %0d at sum %0d", locked, model_sum()));
    end
    check(!locked && losses == 1, $sformatf("locked %0d, %0d losses", locked, losses));
    repeat (30) decide(1);
    check(losses == 1, "loss counted more than once");
    end_case("loss_threshold");

    // Medium and fine at the same end lose lock; a fine end alone does not
    begin_case();
    restart();
    for (int k = 0; k < 64; k++) decide(k % 2);
    fine_code = 6'd63;
    repeat (4) decide(1);
    decide(0);
    check(locked && losses == 0, "fine end alone lost lock");
    medium_code = 7'd127;
    @(negedge clk);
    @(negedge clk);
    check(!locked && losses == 1, "medium and fine at the top kept lock");
    decide(0);
    decide(1);
    check(!locked, "locked again at the top");
    medium_code = 7'd0;
    fine_code = 6'd0;
    restart();
    for (int k = 0; k < 64; k++) decide(k % 2);
    check(!locked, "locked at the bottom");
    medium_code = 7'd64;
    fine_code = 6'd32;
    decide(1);
    check(locked, "no lock away from the ends");
    end_case("dac_ends");

    // Short window: lock on the first two signs of either kind
    begin_case();
    restart();
    short_window = 1'b1;
    decide(1);
    check(!locked, "locked on one decision");
    decide(0);
    check(locked, "no lock on two opposite signs");
    short_window = 1'b0;
    end_case("short_window");

    // Clear empties the history
    begin_case();
    restart();
    for (int k = 0; k < 64; k++) decide(k % 2);
    check(locked, "not locked");
    restart();
    check(!locked, "clear kept the lock");
    for (int k = 0; k < 63; k++) decide(k % 2);
    check(!locked, "locked before a full window after clear");
    end_case("clear");

    // Random sign runs against the reference model, several thresholds
    begin_case();
    for (int run = 0; run < 4; run++) begin
      restart();
      lock_threshold = 7'(8 + 8 * run);
      loss_threshold = 7'(20 + 10 * run);
      for (int k = 0; k < 1500; k++) begin
        int bias;
        bias = ((k / 200) % 3) * 25;    // runs of unbiased and biased signs
        decide(($urandom(seed) % 100) < 50 + bias);
        seed++;
        check(locked == model_locked, $sformatf("run %0d decision %0d: locked %0d, model %0d",
                                                run, k, locked, model_locked));
      end
      check(losses == model_losses, $sformatf("run %0d: %0d losses, model %0d", run, losses, model_losses));
      check(model_losses > 0, $sformatf("run %0d: no loss exercised", run));
    end
    lock_threshold = 7'd16;
    loss_threshold = 7'd40;
    end_case("random_against_model");

    // Capture check: a long window off target by more than one count refuses lock, loses it,
    // and two in a row while unlocked report a failed capture
    begin_case();
    restart();
    window_count = 513;
    for (int k = 0; k < 64; k++) decide(k % 2);
    check(locked, "no lock with the count one above target");
    window_count = 510;
    windows = 0;
    for (int k = 0; windows < 3 && locked; k++) decide(k % 2);
    @(negedge clk);
    check(!locked && losses == 1, $sformatf("a window two off kept lock (locked %0d, %0d losses)", locked, losses));
    check(capture_fails == 0, "capture failed reported while locked");
    capture_fails = 0;
    restart();
    window_count = 384 + 128;
    m = 1'b0;
    windows = 0;
    for (int k = 0; k < 64; k++) decide(k % 2);
    check(!locked, "locked with M = 3 on the count of M = 4");
    repeat (30) decide(0);
    repeat (30) decide(1);
    check(!locked && capture_fails >= 1, $sformatf("%0d capture failures after %0d windows off target", capture_fails, windows));
    window_count = 384;
    restart();
    capture_fails = 0;
    for (int k = 0; k < 64; k++) decide(k % 2);
    check(locked && capture_fails == 0, "no lock at M = 3 on target");
    m = 1'b1;
    window_count = 512;
    end_case("capture_check");

    $display("lock_det_tb: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
