`timescale 1ns/1ps
// Testbench for the tracker gears, carries and saturation.
module tracker_tb;

  localparam logic [1:0] GEAR_MEDIUM  = 2'd0;
  localparam logic [1:0] GEAR_SINGLE  = 2'd1;
  localparam logic [1:0] GEAR_TRACK   = 2'd2;
  localparam logic [1:0] GEAR_ACQUIRE = 2'd3;

  localparam int FINE_PER_MEDIUM = 30;    // 63 fine units span 2.1 medium units

  logic         clk = 1'b0;
  logic         rst_n;
  logic         enable = 1'b0;
  logic         t1_valid = 1'b0;
  logic         t1_early = 1'b0;
  logic         hold_acquire = 1'b1;
  logic         single_start = 1'b0;
  logic         freeze = 1'b0;
  logic         locked = 1'b0;
  logic [6:0]   medium_preset = 7'd64;
  logic [5:0]   fine_preset = 6'd32;
  logic         fine_load = 1'b0;
  logic [5:0]   fine_load_code = 6'd0;
  logic [6:0]   medium_code;
  logic [5:0]   fine_code;
  logic [126:0] medium_therm;
  logic [62:0]  fine_therm;
  logic [1:0]   gear;
  logic         stuck;

  tracker dut (.*);

  // A second instance ignores one decision after each medium step
  logic [6:0]   settled_medium;
  logic [5:0]   settled_fine;
  logic [126:0] settled_medium_therm;
  logic [62:0]  settled_fine_therm;
  logic [1:0]   settled_gear;

  tracker #(.SETTLE_DECISIONS(1)) settled (
    .clk, .rst_n, .enable, .t1_valid, .t1_early, .hold_acquire, .single_start, .freeze, .locked,
    .medium_preset, .fine_preset, .fine_load, .fine_load_code, .medium_code (settled_medium), .fine_code (settled_fine),
    .medium_therm (settled_medium_therm), .fine_therm (settled_fine_therm), .gear (settled_gear)
  );

  wire [204:0] outputs = {medium_code, fine_code, medium_therm, fine_therm, gear};

  always #5 clk = !clk;

  // CHECKS
  int passed = 0, failed = 0;
  int errors;

  `include "cases.svh"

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

  // A fine load, with a decision at the same edge if asked
  task automatic load_fine(input int code, input bit with_decision);
    @(negedge clk);
    fine_load = 1'b1;
    fine_load_code = 6'(code);
    t1_valid = with_decision;
    t1_early = 1'b1;
    @(negedge clk);
    fine_load = 1'b0;
    t1_valid = 1'b0;
  endtask

  task automatic preset(input int medium_value, input int fine_value, input bit hold);
    @(negedge clk);
    enable = 1'b0;
    locked = 1'b0;
    freeze = 1'b0;
    medium_preset = medium_value;
    fine_preset = fine_value;
    hold_acquire = hold;
    @(negedge clk);
    enable = 1'b1;
  endtask

  // From medium 64 fine 32 to the tracking gear at medium 65: medium steps, halving and single
  // steps, then the lock flag
  task automatic decide_to_tracking();
    decide(1);
    decide(0);
    for (int k = 0; k < 4; k++) decide(k % 2 == 0);
    locked = 1'b1;
    decide(1);
    check(gear == GEAR_TRACK, "not in the tracking gear");
  endtask

  task automatic enter_tracking();
    preset(64, 32, 0);
    decide_to_tracking();
  endtask

  // Medium and fine codes in fine units
  function automatic int position();
    return medium_code * FINE_PER_MEDIUM + fine_code;
  endfunction

  // TESTS
  initial begin
    int moves, last_fine, carries_up, carries_down, worst;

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

    // Medium steps until the first reversal, then a fine step of 16 the other way
    begin_case();
    preset(64, 32, 1);
    decide_many(1, 5);
    expect_codes(69, 32, GEAR_MEDIUM, "five early");
    decide(0);
    expect_codes(69, 16, GEAR_ACQUIRE, "first late");
    preset(64, 32, 1);
    decide_many(0, 4);
    expect_codes(60, 32, GEAR_MEDIUM, "four late");
    decide(1);
    expect_codes(60, 48, GEAR_ACQUIRE, "first early");
    end_case("medium_until_reversal");

    // Acquisition: steps of 16 repeat while the sign holds and halve at every reversal
    begin_case();
    preset(64, 32, 1);
    decide(1);
    decide(0);
    expect_codes(65, 16, GEAR_ACQUIRE, "step 16");
    decide(0);
    expect_codes(65, 0, GEAR_ACQUIRE, "step 16 again");
    decide(1);
    expect_codes(65, 8, GEAR_ACQUIRE, "step 8");
    decide(1);
    expect_codes(65, 16, GEAR_ACQUIRE, "step 8 again");
    decide(0);
    expect_codes(65, 12, GEAR_ACQUIRE, "step 4");
    decide(1);
    expect_codes(65, 14, GEAR_ACQUIRE, "step 2");
    decide(0);
    expect_codes(65, 13, GEAR_SINGLE, "step 1");
    decide_many(0, 2);
    expect_codes(65, 11, GEAR_SINGLE, "single steps");
    decide(1);
    expect_codes(65, 12, GEAR_SINGLE, "single step back");
    end_case("halving_acquisition");

    // No decision is ignored after a medium gear step by default; SETTLE_DECISIONS = 1 ignores one
    begin_case();
    preset(64, 32, 1);
    decide(1);
    check(medium_code == 65 && settled_medium == 65, "first step");
    decide(1);
    check(medium_code == 66 && settled_medium == 65, "second decision");
    decide(1);
    check(medium_code == 67 && settled_medium == 66, "third decision");
    decide(0);
    check(fine_code == 16 && gear == GEAR_ACQUIRE, "default: reversal at once");
    check(settled_fine == 32 && settled_gear == GEAR_MEDIUM, "settled: reversal ignored");
    decide(0);
    check(settled_medium == 66 && settled_fine == 16 && settled_gear == GEAR_ACQUIRE, "settled: reversal");
    end_case("settling_decisions");

    // The tracking gear comes with the lock flag, unless held; without it the gear falls back
    begin_case();
    preset(64, 32, 0);
    decide(1);
    decide(0);
    for (int k = 0; k < 4; k++) decide(k % 2 == 0);
    check(gear == GEAR_SINGLE, "single steps after the halving steps");
    decide_many(0, 3);
    check(gear == GEAR_SINGLE, "left the single gear without lock");
    locked = 1'b1;
    last_fine = fine_code;
    decide(1);
    check(gear == GEAR_TRACK && fine_code == last_fine + 1, "tracking gear on lock");
    hold_acquire = 1'b1;
    decide(1);
    check(gear == GEAR_SINGLE, "hold_acquire must bring the single gear back");
    decide_many(1, 4);
    check(gear == GEAR_SINGLE, "held acquisition left the single gear");
    hold_acquire = 1'b0;
    decide(0);
    check(gear == GEAR_TRACK, "tracking gear when released");
    locked = 1'b0;
    decide(0);
    check(gear == GEAR_SINGLE, "loss of lock must bring the single gear back");
    end_case("tracking_gear_on_lock");

    // Frozen codes ignore every decision
    begin_case();
    preset(64, 32, 0);
    freeze = 1'b1;
    decide_many(1, 6);
    expect_codes(64, 32, GEAR_MEDIUM, "frozen");
    freeze = 1'b0;
    decide(1);
    expect_codes(65, 32, GEAR_MEDIUM, "released");
    end_case("freeze");

    // A fine load while running moves only the fine code, at once, frozen or not; before the
    // tracker runs the presets stay
    begin_case();
    preset(64, 32, 0);
    enable = 1'b0;
    load_fine(9, 0);
    expect_codes(64, 32, GEAR_MEDIUM, "load while disabled");
    enable = 1'b1;
    @(negedge clk);
    decide_to_tracking();
    begin
      int medium_before;
      medium_before = medium_code;
      load_fine(5, 1);
      expect_codes(medium_before, 5, GEAR_TRACK, "load with a decision at the same edge");
      // 20 net over 40 decisions, no run of 16 like signs
      repeat (10) begin
        decide_many(1, 3);
        decide(0);
      end
      check(medium_code == medium_before && fine_code == 6 && gear == GEAR_TRACK,
            $sformatf("tracking after the load: medium %0d fine %0d gear %0d", medium_code, fine_code, gear));
      freeze = 1'b1;
      load_fine(50, 0);
      expect_codes(medium_before, 50, GEAR_TRACK, "load while frozen");
      decide_many(0, 4);
      expect_codes(medium_before, 50, GEAR_TRACK, "frozen after the load");
      freeze = 1'b0;
    end
    locked = 1'b0;
    end_case("fine_load");

    // Single steps from the first decision, for a start near lock
    begin_case();
    single_start = 1'b1;
    preset(70, 20, 1'b1);
    @(negedge clk);
    expect_codes(70, 20, GEAR_SINGLE, "single start");
    decide(1'b1);
    expect_codes(70, 21, GEAR_SINGLE, "first decision up");
    decide(1'b1);
    decide(1'b0);
    expect_codes(70, 21, GEAR_SINGLE, "reversal");
    locked = 1'b1;
    decide_many(1'b0, 4);
    expect_codes(70, 17, GEAR_SINGLE, "held in single steps while locked");
    single_start = 1'b0;
    preset(70, 20, 1'b1);
    @(negedge clk);
    expect_codes(70, 20, GEAR_MEDIUM, "medium gear without it");
    end_case("single_start");

    // In the tracking gear the fine code follows the net of the decisions, a unit per 32
    begin_case();
    enter_tracking();
    last_fine = fine_code;
    for (int k = 0; k < 40; k++) decide(k % 2);
    check(fine_code == last_fine, "alternating signs moved the fine code");
    for (int direction = 1; direction >= 0; direction--) begin
      int first_fine;
      first_fine = fine_code;
      last_fine = fine_code;
      // Three like signs and one unlike, 64 net over 128 decisions
      for (int k = 0; k < 128; k++) begin
        decide(k % 4 == 3 ? !direction : direction);
        check(int'(fine_code) - last_fine <= 1 && last_fine - int'(fine_code) <= 1, "fine moved by more than one");
        last_fine = fine_code;
      end
      check(fine_code == (direction ? first_fine + 2 : first_fine - 2),
            $sformatf("fine moved from %0d to %0d on 64 net decisions", first_fine, fine_code));
      check(gear == GEAR_TRACK && medium_code == 65, "left the tracking gear");
    end
    end_case("tracking_fraction");

    // A run of 16 like signs in the tracking gear falls back to single steps until the next
    // reversal, which takes no step; 15 leave the fraction to act
    for (int direction = 1; direction >= 0; direction--) begin
      begin_case();
      enter_tracking();
      for (int k = 0; k < 8; k++) decide(k % 2);
      last_fine = fine_code;
      decide(!direction);
      decide_many(direction, 15);
      check(gear == GEAR_TRACK && fine_code == last_fine,
            $sformatf("15 like signs: fine %0d from %0d, gear %0d", fine_code, last_fine, gear));
      decide(direction);
      expect_codes(65, direction ? last_fine + 1 : last_fine - 1, GEAR_SINGLE, "the 16th like sign");
      decide_many(direction, 3);
      expect_codes(65, direction ? last_fine + 4 : last_fine - 4, GEAR_SINGLE, "single steps");
      decide(!direction);
      expect_codes(65, direction ? last_fine + 4 : last_fine - 4, GEAR_TRACK, "reversal returns to tracking");
      decide_many(direction, 15);
      check(gear == GEAR_TRACK && fine_code == (direction ? last_fine + 4 : last_fine - 4),
            "15 like signs after the return left the tracking gear");
      locked = 1'b0;
      end_case(direction ? "tracking_run_up" : "tracking_run_down");
    end

    // Carry at the top of the fine DAC in acquisition, then single steps, never halving. The
    // two decisions right after the carry are ignored, even reversals, and the reversal that
    // ends the single steps takes no step.
    begin_case();
    preset(64, 47, 1);
    decide(0);
    decide(1);
    expect_codes(63, 63, GEAR_ACQUIRE, "reversal");
    decide(1);
    expect_codes(64, 32, GEAR_SINGLE, "carry");
    decide_many(0, 2);
    expect_codes(64, 32, GEAR_SINGLE, "two decisions after the carry ignored");
    decide_many(1, 3);
    expect_codes(64, 35, GEAR_SINGLE, "after carry");
    decide(0);
    expect_codes(64, 35, GEAR_SINGLE, "reversal after carry");
    decide(1);
    expect_codes(64, 36, GEAR_SINGLE, "second reversal after carry");
    end_case("carry_up");

    // Carry at the bottom of the fine DAC, one decision after the halving step reaches it
    begin_case();
    preset(64, 17, 1);
    decide(1);
    decide(0);
    expect_codes(65, 1, GEAR_ACQUIRE, "reversal");
    decide(0);
    expect_codes(65, 0, GEAR_ACQUIRE, "halving step stops at the end");
    decide(0);
    expect_codes(64, 32, GEAR_SINGLE, "carry");
    decide_many(1, 2);
    expect_codes(64, 32, GEAR_SINGLE, "two decisions after the carry ignored");
    decide_many(0, 3);
    expect_codes(64, 29, GEAR_SINGLE, "after carry");
    decide(1);
    expect_codes(64, 29, GEAR_SINGLE, "reversal after carry");
    decide(0);
    expect_codes(64, 28, GEAR_SINGLE, "second reversal after carry");
    end_case("carry_down");

    // Carry from the single gear at either end
    begin_case();
    preset(64, 32, 1);
    decide(1);
    decide(0);
    for (int k = 0; k < 4; k++) decide(k % 2 == 0);
    while (fine_code != 63 && gear == GEAR_SINGLE) decide(1);
    expect_codes(65, 63, GEAR_SINGLE, "top");
    decide(1);
    expect_codes(66, 32, GEAR_SINGLE, "carry up");
    decide_many(0, 2);
    while (fine_code != 0 && gear == GEAR_SINGLE && medium_code == 66) decide(0);
    expect_codes(66, 0, GEAR_SINGLE, "bottom");
    decide(0);
    expect_codes(65, 32, GEAR_SINGLE, "carry down");
    end_case("carry_from_single_steps");

    // A carry out of the tracking gear runs at F = 0 until the next reversal
    for (int direction = 1; direction >= 0; direction--) begin
      begin_case();
      preset(64, 32, 0);
      decide(1);
      decide(0);
      for (int k = 0; k < 4; k++) decide(k % 2 == 0);
      while (fine_code != (direction ? 62 : 1)) decide(direction);
      locked = 1'b1;
      decide(direction);
      check(gear == GEAR_TRACK && fine_code == (direction ? 63 : 0), "tracking gear at the fine end");
      moves = 0;
      while (gear == GEAR_TRACK && moves < 40) begin
        decide(direction);
        moves++;
      end
      check(moves == 16, $sformatf("carry after %0d decisions", moves));
      expect_codes(direction ? 66 : 64, 32, GEAR_SINGLE, "carry");
      decide_many(!direction, 2);
      expect_codes(direction ? 66 : 64, 32, GEAR_SINGLE, "two decisions after the carry ignored");
      decide(direction);
      expect_codes(direction ? 66 : 64, direction ? 33 : 31, GEAR_SINGLE, "one fine unit per decision");
      decide(!direction);
      expect_codes(direction ? 66 : 64, direction ? 33 : 31, GEAR_TRACK, "reversal returns to tracking");
      end_case(direction ? "carry_from_tracking_up" : "carry_from_tracking_down");
    end

    // Medium saturates at 0 and 127. In the medium gear the fine DAC takes over there, and a
    // carry asked for at the end, unlocked, is flagged.
    begin_case();
    preset(126, 32, 1);
    decide_many(1, 2);
    expect_codes(127, 48, GEAR_ACQUIRE, "medium top hands over to fine");
    decide(1);
    expect_codes(127, 63, GEAR_ACQUIRE, "fine top");
    check(!stuck, "stuck before the carry at the top");
    @(negedge clk);
    t1_valid = 1'b1;
    t1_early = 1'b1;
    @(posedge clk);
    #1 check(stuck, "no stuck flag for a carry at medium 127");
    @(negedge clk);
    t1_valid = 1'b0;
    @(negedge clk);
    check(!stuck, "stuck flag longer than one cycle");
    expect_codes(127, 63, GEAR_ACQUIRE, "held at the top");
    preset(1, 32, 1);
    decide_many(0, 3);
    expect_codes(0, 0, GEAR_ACQUIRE, "medium bottom");
    locked = 1'b1;
    @(negedge clk);
    t1_valid = 1'b1;
    t1_early = 1'b0;
    @(posedge clk);
    #1 check(!stuck, "stuck flag while locked");
    @(negedge clk);
    t1_valid = 1'b0;
    locked = 1'b0;
    preset(127, 40, 1);
    decide(1);
    decide(0);
    decide_many(1, 8);
    check(medium_code == 127 && fine_code == 63, "carry at medium 127");
    preset(0, 24, 1);
    decide(0);
    decide(1);
    decide_many(0, 8);
    check(medium_code == 0 && fine_code == 0, "carry at medium 0");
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

    // Closed loop around a linear ring: acquisition from 7 medium codes off lands within a
    // unit in 30 decisions, then the loop follows a drift with carries at both ends. After
    // a carry the loop takes single steps, so it never strays more than two units (a
    // halving step after a carry would land 14 units past balance).
    for (int hold = 1; hold >= 0; hold--) begin
      int target, decisions, drift_period, gear_order;
      begin_case();
      preset(64, 32, hold);
      target = 70 * FINE_PER_MEDIUM + 12;
      gear_order = 0;
      for (int k = 0; k < 30; k++) begin
        decide(position() < target);
        if (gear == GEAR_ACQUIRE && gear_order == 0) gear_order = 1;
        if (gear == GEAR_SINGLE && gear_order == 1) gear_order = 2;
      end
      check(gear_order == 2, "gears not in the order medium, halving, single");
      check(position() >= target - 1 && position() <= target,
            $sformatf("position %0d after acquisition, target %0d", position(), target));
      locked = 1'b1;
      decisions = hold ? 1200 : 9600;
      drift_period = hold ? 6 : 48;
      carries_up = 0;
      carries_down = 0;
      worst = 0;
      for (int k = 0; k < decisions; k++) begin
        int error;
        logic [6:0] medium_before;
        if (k % drift_period == 0) target += (k < decisions / 2) ? 1 : -1;
        medium_before = medium_code;
        decide(position() < target);
        if (medium_code > medium_before) carries_up++;
        if (medium_code < medium_before) carries_down++;
        error = position() - target;
        if (error < 0) error = -error;
        if (k > 0 && error > worst) worst = error;
      end
      check(hold ? gear != GEAR_TRACK : gear == GEAR_TRACK, "wrong gear at the end");
      check(carries_up >= 2 && carries_down >= 2,
            $sformatf("%0d carries up and %0d down while following the drift", carries_up, carries_down));
      check(worst <= 2, $sformatf("worst error %0d fine units", worst));
      end_case(hold ? "closed_loop_single_steps" : "closed_loop_tracking_carries");
    end

    $display("tracker_tb: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
