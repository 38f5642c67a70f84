`timescale 1ns/1ps
// Testbench for the tracker gears, carries and saturation.
module tracker_tb;

  localparam logic [1:0] GEAR_MEDIUM = 2'd0;
  localparam logic [1:0] GEAR_FINE   = 2'd1;
  localparam logic [1:0] GEAR_TRACK  = 2'd2;
  localparam logic [1:0] GEAR_CARRY  = 2'd3;

  localparam int FINE_PER_MEDIUM = 30;    // 63 fine units span 2.1 medium units

  logic         clk = 1'b0;
  logic         rst_n;
  logic         enable = 1'b0;
  logic         t1_valid = 1'b0;
  logic         t1_early = 1'b0;
  logic         hold_acquire = 1'b1;
  logic [6:0]   medium_preset = 7'd64;
  logic [5:0]   fine_preset = 6'd32;
  logic [6:0]   medium_code;
  logic [5:0]   fine_code;
  logic [126:0] medium_therm;
  logic [62:0]  fine_therm;
  logic [1:0]   gear;

  // The gear cases below step the medium code on every decision; the settling decisions of
  // the product setting have a case of their own on a second instance.
  tracker #(.SETTLE_DECISIONS(0)) dut (.*);

  logic [6:0]   settled_medium;
  logic [5:0]   settled_fine;
  logic [126:0] settled_medium_therm;
  logic [62:0]  settled_fine_therm;
  logic [1:0]   settled_gear;

  tracker settled (
    .clk, .rst_n, .enable, .t1_valid, .t1_early, .hold_acquire, .medium_preset, .fine_preset,
    .medium_code (settled_medium), .fine_code (settled_fine), .medium_therm (settled_medium_therm),
    .fine_therm (settled_fine_therm), .gear (settled_gear)
  );

  wire [204:0] outputs = {medium_code, fine_code, medium_therm, fine_therm, gear};

  always #5 clk = !clk;

  // CHECKS
  int passed = 0, failed = 0;
  int errors;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      errors++;
      if (errors <= 5)
        $display("  %s at %t", message, $realtime);
    end
  endtask

  task automatic begin_case();
    errors = 0;
  endtask

  task automatic end_case(input string name);
    if (errors == 0) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s: %0d errors", name, errors);
    end
  endtask

  task automatic expect_codes(input int medium_expected, input int fine_expected,
                              input logic [1:0] gear_expected, input string step);
    check(medium_code == medium_expected && fine_code == fine_expected && gear == gear_expected,
          $sformatf("%s: medium %0d fine %0d gear %0d, expected %0d %0d %0d", step,
                    medium_code, fine_code, gear, medium_expected, fine_expected, gear_expected));
  endtask

  // STIMULUS
  // One T1 decision every second logic cycle, as tic_ctrl delivers them.
  task automatic decide(input bit up);
    @(negedge clk);
    t1_valid = 1'b1;
    t1_early = up;
    @(negedge clk);
    t1_valid = 1'b0;
  endtask

  task automatic decide_many(input bit up, input int count);
    repeat (count) decide(up);
  endtask

  task automatic preset(input int medium_value, input int fine_value, input bit hold);
    @(negedge clk);
    enable = 1'b0;
    medium_preset = medium_value;
    fine_preset = fine_value;
    hold_acquire = hold;
    @(negedge clk);
    enable = 1'b1;
  endtask

  // Medium and fine codes in fine units
  function automatic int position();
    return medium_code * FINE_PER_MEDIUM + fine_code;
  endfunction

  // TESTS
  initial begin
    int moves, since_move, last_fine, carries, worst;

    $timeformat(-9, 1, " ns", 0);

    // Reset
    begin_case();
    rst_n = 1'b0;
    #1 check(!$isunknown(outputs), "unknown output in reset");
    expect_codes(64, 32, GEAR_MEDIUM, "presets in reset");
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    check(!$isunknown(outputs), "unknown output after reset");
    end_case("reset");

    // Sign: early means T1 > T0, so the code goes up
    begin_case();
    preset(64, 32, 1);
    decide(1);
    expect_codes(65, 32, GEAR_MEDIUM, "early");
    preset(64, 32, 1);
    decide(0);
    expect_codes(63, 32, GEAR_MEDIUM, "late");
    end_case("sign");

    // Medium steps until the first reversal, then fine steps, in both orders
    begin_case();
    preset(64, 32, 1);
    decide_many(1, 5);
    expect_codes(69, 32, GEAR_MEDIUM, "five early");
    decide(0);
    expect_codes(69, 31, GEAR_FINE, "first late");
    decide(0);
    expect_codes(69, 30, GEAR_FINE, "second late");
    decide(1);
    expect_codes(69, 31, GEAR_FINE, "early again");
    preset(64, 32, 1);
    decide_many(0, 4);
    expect_codes(60, 32, GEAR_MEDIUM, "four late");
    decide(1);
    expect_codes(60, 33, GEAR_FINE, "first early");
    decide(0);
    expect_codes(60, 32, GEAR_FINE, "late again");
    end_case("medium_until_reversal");

    // Product setting: the decision after each medium step is ignored, of either sign, and
    // fine steps have none ignored
    begin_case();
    preset(64, 32, 1);
    decide(1);
    check(settled_medium == 65 && settled_fine == 32 && settled_gear == GEAR_MEDIUM, "settled: first step");
    decide(0);
    check(settled_medium == 65 && settled_fine == 32 && settled_gear == GEAR_MEDIUM, "settled: late ignored");
    decide(1);
    check(settled_medium == 66 && settled_gear == GEAR_MEDIUM, "settled: second step");
    decide(1);
    check(settled_medium == 66 && settled_gear == GEAR_MEDIUM, "settled: early ignored");
    decide(0);
    check(settled_medium == 66 && settled_fine == 31 && settled_gear == GEAR_FINE, "settled: reversal");
    decide(0);
    check(settled_medium == 66 && settled_fine == 30 && settled_gear == GEAR_FINE, "settled: fine step");
    decide(1);
    check(settled_medium == 66 && settled_fine == 31 && settled_gear == GEAR_FINE, "settled: fine back");
    end_case("settling_decisions");

    // The tracking gear comes after 64 fine decisions unless held
    begin_case();
    preset(64, 32, 0);
    decide(1);
    decide(0);
    for (int k = 1; k <= 64; k++) begin
      decide(k % 2);
      if (k == 63) check(gear == GEAR_FINE, "left the fine gear early");
    end
    check(gear == GEAR_TRACK, "not in the tracking gear after 64 fine decisions");
    hold_acquire = 1'b1;
    decide(1);
    check(gear == GEAR_FINE, "hold_acquire must bring the fine gear back");
    preset(64, 32, 1);
    decide(1);
    decide(0);
    for (int k = 1; k <= 200; k++) decide(k % 2);
    check(gear == GEAR_FINE, "held acquisition left the fine gear");
    end_case("fine_gear_then_tracking");

    // In the tracking gear the fine code moves once per 32 net decisions
    begin_case();
    preset(64, 32, 0);
    decide(1);
    decide(0);
    for (int k = 1; k <= 64; k++) decide(k % 2);
    last_fine = fine_code;
    for (int k = 0; k < 40; k++) decide(k % 2);
    check(fine_code == last_fine, "alternating signs moved the fine code");
    for (int direction = 1; direction >= 0; direction--) begin
      moves = 0;
      since_move = 0;
      last_fine = fine_code;
      repeat (120) begin
        decide(direction);
        since_move++;
        if (fine_code != last_fine) begin
          check(fine_code == (direction ? last_fine + 1 : last_fine - 1), "fine moved by more than one");
          if (moves > 0)
            check(since_move == 32, $sformatf("fine moved after %0d decisions", since_move));
          moves++;
          since_move = 0;
          last_fine = fine_code;
        end
      end
      check(moves >= 3, $sformatf("only %0d fine moves in 120 decisions", moves));
      check(gear == GEAR_TRACK && medium_code == 65, "left the tracking gear");
    end
    end_case("tracking_fraction");

    // Carry at the top of the fine DAC, then F = 0 until the next reversal
    begin_case();
    preset(64, 61, 1);
    decide(0);
    decide(1);
    expect_codes(63, 62, GEAR_FINE, "reversal");
    decide(1);
    expect_codes(63, 63, GEAR_FINE, "top");
    decide(1);
    expect_codes(64, 32, GEAR_CARRY, "carry");
    decide_many(1, 3);
    expect_codes(64, 35, GEAR_CARRY, "after carry");
    decide(0);
    expect_codes(64, 34, GEAR_FINE, "reversal after carry");
    end_case("carry_up");

    // Carry at the bottom of the fine DAC
    begin_case();
    preset(64, 2, 1);
    decide(1);
    decide(0);
    expect_codes(65, 1, GEAR_FINE, "reversal");
    decide(0);
    expect_codes(65, 0, GEAR_FINE, "bottom");
    decide(0);
    expect_codes(64, 32, GEAR_CARRY, "carry");
    decide_many(0, 3);
    expect_codes(64, 29, GEAR_CARRY, "after carry");
    decide(1);
    expect_codes(64, 30, GEAR_FINE, "reversal after carry");
    end_case("carry_down");

    // A carry out of the tracking gear runs at F = 0 until the next reversal
    for (int direction = 1; direction >= 0; direction--) begin
      begin_case();
      preset(64, direction ? 62 : 1, 0);
      decide(!direction);
      decide(direction);
      for (int k = 1; k <= 64; k++) decide(k % 2 ? !direction : direction);
      check(gear == GEAR_TRACK && fine_code == (direction ? 63 : 0), "tracking gear at the fine end");
      moves = 0;
      while (gear == GEAR_TRACK && moves < 40) begin
        decide(direction);
        moves++;
      end
      check(moves == (direction ? 16 : 17), $sformatf("carry after %0d decisions", moves));
      expect_codes(64, 32, GEAR_CARRY, "carry");
      decide(direction);
      expect_codes(64, direction ? 33 : 31, GEAR_CARRY, "one fine unit per decision");
      decide(!direction);
      expect_codes(64, 32, GEAR_TRACK, "reversal returns to tracking");
      end_case(direction ? "carry_from_tracking_up" : "carry_from_tracking_down");
    end

    // Medium saturates at 0 and 127, in the medium gear and at a carry
    begin_case();
    preset(126, 32, 1);
    decide_many(1, 3);
    expect_codes(127, 32, GEAR_MEDIUM, "medium top");
    preset(1, 32, 1);
    decide_many(0, 3);
    expect_codes(0, 32, GEAR_MEDIUM, "medium bottom");
    preset(127, 62, 1);
    decide(1);
    decide(0);
    decide_many(1, 5);
    expect_codes(127, 63, GEAR_FINE, "carry at medium 127");
    preset(0, 2, 1);
    decide(0);
    decide(1);
    decide_many(0, 6);
    expect_codes(0, 0, GEAR_FINE, "carry at medium 0");
    end_case("medium_saturation");

    // Presets while disabled, no change without a strobe
    begin_case();
    preset(10, 20, 1);
    enable = 1'b0;
    decide_many(1, 4);
    expect_codes(10, 20, GEAR_MEDIUM, "disabled");
    medium_preset = 100;
    fine_preset = 50;
    @(negedge clk);
    expect_codes(100, 50, GEAR_MEDIUM, "new preset");
    enable = 1'b1;
    repeat (20) @(negedge clk);
    expect_codes(100, 50, GEAR_MEDIUM, "no strobe");
    end_case("presets_and_enable");

    // Thermometer outputs for every code
    begin_case();
    enable = 1'b0;
    for (int code = 0; code < 128; code++) begin
      medium_preset = code;
      fine_preset = code % 64;
      @(negedge clk);
      check(medium_therm == (127'(1) << code) - 1 && fine_therm == (63'(1) << (code % 64)) - 1,
            $sformatf("thermometer wrong at %0d", code));
    end
    end_case("thermometer");

    // Closed loop around a linear ring: acquire, then follow a drift with carries.
    // The drift is kept below the slew of each gear (1 and 1/32 fine units a decision).
    for (int hold = 1; hold >= 0; hold--) begin
      int target, decisions, drift_period;
      begin_case();
      preset(64, 60, hold);
      target = 70 * FINE_PER_MEDIUM + 12;
      repeat (120) decide(position() < target);
      check(position() >= target - 1 && position() <= target,
            $sformatf("position %0d after acquisition, target %0d", position(), target));
      decisions = hold ? 1200 : 9600;
      drift_period = hold ? 6 : 48;
      carries = 0;
      worst = 0;
      for (int k = 0; k < decisions; k++) begin
        int error;
        logic [6:0] medium_before;
        if (k % drift_period == 0) target += (k < decisions / 2) ? 1 : -1;
        medium_before = medium_code;
        decide(position() < target);
        if (medium_code != medium_before) carries++;
        error = position() - target;
        if (error < 0) error = -error;
        if (error > worst) worst = error;
      end
      check(hold ? gear != GEAR_TRACK : gear == GEAR_TRACK, "wrong gear at the end");
      check(carries >= 4, $sformatf("only %0d carries while following the drift", carries));
      check(worst <= 2, $sformatf("worst error %0d fine units", worst));
      end_case(hold ? "closed_loop_acquisition_gears" : "closed_loop_tracking_gear");
    end

    $display("tracker_tb: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
