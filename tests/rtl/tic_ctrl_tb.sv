`timescale 1ns/1ps
// Testbench for tic_ctrl against a held time-interval comparator.
module tic_ctrl_tb;

  // DCDL AND COMPARATOR MODEL
  localparam real BASE_DELAY  = 250.0;   // ps
  localparam real COARSE_STEP = 36.0;    // ps, 12 fine steps so the fine range overlaps
  localparam real FINE_STEP   = 3.0;     // ps

  logic        clk = 1'b0;
  logic        rst_n;
  logic        clear = 1'b0;
  logic        start = 1'b0;
  logic        early = 1'b0;
  logic        load = 1'b0;
  logic [8:0]  load_code = 9'd0;
  logic [3:0]  coarse;
  logic [4:0]  fine;
  logic [30:0] fine_therm;
  logic        arm_t1, t1_valid, t1_early, searching, done;

  real t0 = 312.5;                        // ps
  real t1 = 312.5;                        // ps
  bit  drive_early = 1'b0;                // the bench drives early itself
  bit  compared;                          // decision made mid-cycle, held later
  int  cycle = 0;

  tic_ctrl dut (.*);

  wire [45:0] outputs = {coarse, fine, fine_therm, arm_t1, t1_valid, t1_early, searching, done};

  always #5 clk = !clk;

  function automatic real dcdl_delay(input logic [3:0] c, input logic [4:0] f);
    return BASE_DELAY + c * COARSE_STEP + f * FINE_STEP;
  endfunction

  // The comparison is made in the middle of the cycle under the settings of
  // the last edge, and the decision only reaches early at the reference
  // falling edge, 2.5 ns before the next logic edge.
  always @(posedge clk) begin
    cycle++;
    if (!drive_early) begin
      #5 compared = ((arm_t1 ? t1 : t0) > dcdl_delay(coarse, fine));
      #2.5 early = compared;
    end
  end

  // CHECKS
  int passed = 0, failed = 0;
  int errors;
  realtime last_edge;

  always @(posedge clk) last_edge = $realtime;

  // Outputs may move only at a clock edge, never near a comparison.
  always @(coarse or fine or arm_t1)
    if (rst_n && $realtime != last_edge) begin
      $display("  outputs moved %t after an edge", $realtime - last_edge);
      errors++;
    end

  `include "cases.svh"

  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  // Bracket of the search: the last code whose delay is below T0.
  function automatic bit brackets(input real interval, input logic [3:0] c, input logic [4:0] f);
    if (interval <= dcdl_delay(c, f))
      return c == 0 && f == 0;
    return f == 31 ? (c == 15 || interval <= dcdl_delay(c, 5'd31)) : interval <= dcdl_delay(c, f + 1'b1);
  endfunction

  task automatic search(input real interval);
    t0 = interval;
    pulse_start();
    wait (done);
    @(negedge clk);
  endtask

  task automatic settle();
    repeat (2) @(negedge clk);
  endtask

  // TESTS
  initial begin
    static int seed = 7;
    logic [4:0] low, seen_min, seen_max;
    int start_cycle, toggles, strobes;

    $timeformat(-9, 1, " ns", 0);

    // Reset
    begin_case();
    rst_n = 1'b0;
    #1;
    check(!$isunknown(outputs),
           "unknown output in reset");
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (2) @(negedge clk);
    check(!$isunknown(outputs),
           "unknown output after reset");
    check({coarse, fine, arm_t1, searching, done, t1_valid} == 0, "outputs not cleared by reset");
    end_case("reset");

    // Search timing: first trial at the start edge, nine decisions, then a T1 cycle
    begin_case();
    t0 = 500.0;
    @(negedge clk) start = 1'b1;
    @(posedge clk) start_cycle = cycle;
    #1 check({coarse, fine} == 9'b1000_10000 && searching && !done && !arm_t1, "first trial");
    @(negedge clk) start = 1'b0;
    while (!done) begin
      @(posedge clk) #1;
      check(done || (!arm_t1 && !t1_valid), "arm_t1 or t1_valid during the search");
    end
    check(cycle - start_cycle == 9, $sformatf("search took %0d decisions", cycle - start_cycle));
    check(arm_t1 && !searching, "search must hand over to a T1 cycle");
    end_case("search_nine_decisions");

    // Search result against the comparator
    begin_case();
    for (int trial = 0; trial < 60; trial++) begin
      real interval;
      case (trial)
        0: interval = 100.0;                                      // below the range
        1: interval = 2000.0;                                     // above the range
        2: interval = dcdl_delay(4'd0, 5'd0);                     // on the first code
        3: interval = dcdl_delay(4'd7, 5'd20) + 0.5;              // just above a code
        4: interval = dcdl_delay(4'd9, 5'd16);                    // on a code
        default: interval = 260.0 + ($urandom(seed) % 60000) / 100.0;
      endcase
      seed = seed + 1;
      search(interval);
      check(brackets(interval, coarse, fine),
             $sformatf("T0 %.2f ps gave coarse %0d fine %0d", interval, coarse, fine));
    end
    end_case("search_brackets_t0");

    // Bang-bang dithers between the two codes that bracket T0
    begin_case();
    t1 = 0.0;
    search(431.0);
    low = fine;
    seen_min = 31;
    seen_max = 0;
    toggles = 0;
    repeat (40) begin
      logic [4:0] previous;
      previous = fine;
      @(negedge clk);
      if (fine != previous) toggles++;
      if (fine < seen_min) seen_min = fine;
      if (fine > seen_max) seen_max = fine;
    end
    check(seen_min == low && seen_max == low + 1,
           $sformatf("fine visited %0d..%0d, expected %0d..%0d", seen_min, seen_max, low, low + 1));
    check(toggles == 20, $sformatf("fine moved %0d times in 20 calibration cycles", toggles));
    end_case("bang_bang_dither");

    // T1 decisions go out, calibration decisions move the code, in both orders
    for (int order = 0; order < 2; order++) begin
      logic [4:0] previous;
      begin_case();
      search(407.0);
      // T1 beyond every code and T0 below every code, then the reverse
      t1 = order ? 100.0 : 2000.0;
      t0 = order ? 2000.0 : 100.0;
      settle();
      previous = fine;
      strobes = 0;
      repeat (16) begin
        @(negedge clk);
        if (t1_valid) begin
          strobes++;
          check(t1_early == !order, "t1_early does not follow the T1 comparison");
        end
      end
      check(strobes == 8, $sformatf("%0d T1 strobes in 16 cycles", strobes));
      check(order ? fine == previous + 5'd8 : fine == previous - 5'd8,
            $sformatf("fine went from %0d to %0d", previous, fine));
      end_case(order ? "decision_kind_t0_long_t1_short" : "decision_kind_t0_short_t1_long");
    end

    // Tracking a moving T0, both ways, within the fine range
    begin_case();
    t1 = 0.0;
    search(407.0);
    low = fine;
    t0 = t0 + 10 * FINE_STEP;
    repeat (24) @(negedge clk);
    check(fine == low + 10 || fine == low + 11, $sformatf("after T0 up fine %0d, from %0d", fine, low));
    t0 = t0 - 20 * FINE_STEP;
    repeat (44) @(negedge clk);
    check(fine == low - 10 || fine == low - 9, $sformatf("after T0 down fine %0d, from %0d", fine, low));
    end_case("bang_bang_follows_t0");

    // A T0 that drifts past either end of the fine range carries into the coarse code. The
    // bench's coarse step is 12 fine units against the logic's 11, so each carry lands a unit
    // off and needs calibrations of its own, with no T1 decision, until two of them disagree.
    for (int way = 0; way < 2; way++) begin
      int carries, calibrations_in_settling, t1_in_settling, longest_settling, run;
      logic [3:0] previous_coarse;
      begin_case();
      t1 = 0.0;
      search(way ? 560.0 : 330.0);
      carries = 0;
      t1_in_settling = 0;
      longest_settling = 0;
      run = 0;
      previous_coarse = coarse;
      // One fine step of drift every 60 ns, over 48 fine steps
      repeat (288) begin
        t0 = t0 + (way ? -FINE_STEP : FINE_STEP) / 6;
        @(negedge clk);
        if (coarse != previous_coarse) begin
          carries++;
          check(way ? coarse == previous_coarse - 1 && fine == 10 : coarse == previous_coarse + 1 && fine == 21,
                $sformatf("carry to coarse %0d fine %0d from coarse %0d", coarse, fine, previous_coarse));
        end
        previous_coarse = coarse;
        if (dut.settling) begin
          run++;
          if (t1_valid) t1_in_settling++;
          check(!arm_t1, "a T1 cycle while the code settles after a carry");
        end else begin
          if (run > longest_settling) longest_settling = run;
          run = 0;
        end
      end
      repeat (4) @(negedge clk);
      check(carries >= 3, $sformatf("%0d carries over 48 fine steps of drift", carries));
      check(t1_in_settling == 0, $sformatf("%0d T1 decisions while settling", t1_in_settling));
      check(longest_settling >= 2 && longest_settling <= 8,
            $sformatf("settling lasted up to %0d cycles", longest_settling));
      check(t0 > dcdl_delay(coarse, fine) - FINE_STEP - 0.01 && t0 < dcdl_delay(coarse, fine) + FINE_STEP + 0.01,
            $sformatf("T0 %.2f ps is not within a step of code %0d/%0d", t0, coarse, fine));
      end_case(way ? "fine_carry_down" : "fine_carry_up");
    end

    // The whole line saturates at its ends and keeps making T1 decisions there
    begin_case();
    t1 = 0.0;
    search(407.0);
    t0 = 2000.0;
    repeat (400) @(negedge clk);
    check({coarse, fine} == 9'h1ff, $sformatf("code %0d/%0d for a T0 above the line", coarse, fine));
    strobes = 0;
    repeat (16) begin
      @(negedge clk);
      if (t1_valid) strobes++;
    end
    check(strobes == 8, $sformatf("%0d T1 strobes in 16 cycles at the top code", strobes));
    t0 = 100.0;
    repeat (400) @(negedge clk);
    check({coarse, fine} == 9'h000, $sformatf("code %0d/%0d for a T0 below the line", coarse, fine));
    strobes = 0;
    repeat (16) begin
      @(negedge clk);
      if (t1_valid) strobes++;
    end
    check(strobes == 8, $sformatf("%0d T1 strobes in 16 cycles at the bottom code", strobes));
    end_case("line_saturates");

    // A decision taken at an edge judges the trial set one edge earlier
    begin_case();
    drive_early = 1'b1;
    begin
      logic [8:0] code;
      logic [8:0] pattern;
      pattern = 9'b101100101;
      @(negedge clk) start = 1'b1;
      @(posedge clk) #1 code = {coarse, fine};
      @(negedge clk) start = 1'b0;
      for (int b = 8; b >= 0; b--) begin
        early = pattern[b];
        @(posedge clk) #1;
        if (!pattern[b]) code[b] = 1'b0;
        if (b > 0) code[b - 1] = 1'b1;
        check({coarse, fine} == code, $sformatf("bit %0d: code %b, expected %b", b, {coarse, fine}, code));
        @(negedge clk);
      end
      check(done && {coarse, fine} == pattern, "search result differs from the decisions");
    end
    drive_early = 1'b0;
    end_case("decision_one_edge_late");

    // A new start restarts the search from the first trial
    begin_case();
    search(431.0);
    repeat (5) @(negedge clk);
    @(negedge clk) start = 1'b1;
    @(posedge clk) #1;
    check({coarse, fine} == 9'b1000_10000 && searching && !done && !arm_t1, "restart");
    @(negedge clk) start = 1'b0;
    wait (done);
    end_case("restart");

    // Clear returns to the reset state and holds it, and a start after it searches again
    begin_case();
    search(431.0);
    @(negedge clk) clear = 1'b1;
    repeat (6) begin
      @(negedge clk);
      check({coarse, fine, arm_t1, searching, done, t1_valid} == 0, "outputs not cleared");
    end
    start = 1'b1;
    @(negedge clk);
    check({coarse, fine, searching} == 0, "start taken during clear");
    clear = 1'b0;
    @(posedge clk) #1;
    check({coarse, fine} == 9'b1000_10000 && searching, "no search after clear");
    @(negedge clk) start = 1'b0;
    wait (done);
    @(negedge clk);
    check(brackets(t0, coarse, fine), "search after clear does not bracket T0");
    end_case("clear");

    // A loaded code skips the search: done at the start edge, a calibration cycle, then the
    // first T1 decision two cycles after the start edge
    begin_case();
    @(negedge clk) clear = 1'b1;
    @(negedge clk) clear = 1'b0;
    load = 1'b1;
    load_code = {4'd5, 5'd11};
    t0 = dcdl_delay(4'd5, 5'd20);
    t1 = 0.0;
    start = 1'b1;
    @(posedge clk) #1;
    check({coarse, fine} == {4'd5, 5'd11} && done && !searching && !arm_t1 && !t1_valid,
          $sformatf("start edge: code %h done %0d searching %0d arm_t1 %0d", {coarse, fine}, done,
                    searching, arm_t1));
    check($countones(fine_therm) == 11, "fine thermometer of the loaded code");
    @(posedge clk) #1;
    check({coarse, fine} == {4'd5, 5'd12} && arm_t1 && !t1_valid && !searching,
          $sformatf("calibration cycle: code %h arm_t1 %0d t1_valid %0d", {coarse, fine}, arm_t1, t1_valid));
    @(posedge clk) #1;
    check({coarse, fine} == {4'd5, 5'd12} && !arm_t1 && t1_valid && !t1_early && !searching,
          $sformatf("T1 cycle: code %h arm_t1 %0d t1_valid %0d", {coarse, fine}, arm_t1, t1_valid));
    repeat (10) begin
      @(posedge clk) #1;
      check(!searching && done && coarse == 5, "searched after a loaded code");
    end
    @(negedge clk) start = 1'b0;
    load = 1'b0;
    end_case("loaded_code");

    $display("tic_ctrl_tb: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
