`timescale 1ns/1ps
// Testbench for the frequency count against div_half clocks of known frequency.
module freq_cmp_tb;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        div_half = 1'b0;
  logic        start = 1'b0;
  logic        long_window = 1'b0;
  logic [15:0] count;
  logic        done;

  freq_cmp dut (.*);

  wire [16:0] outputs = {count, done};

  always #5 clk = !clk;

  // DIV_HALF SOURCE
  realtime half_period = 0;              // 0 stops the clock

  initial begin
    #3.3;
    forever begin
      if (half_period == 0) begin
        #1;
      end else begin
        #(half_period) div_half = !div_half;
      end
    end
  end

  // CHECKS
  int passed = 0, failed = 0;
  int errors;
  int done_pulses = 0;

  always @(posedge clk) if (done) done_pulses++;

  `include "cases.svh"

  task automatic measure(input bit long, output int result, output int cycles);
    @(negedge clk);
    long_window = long;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    cycles = 1;
    while (!done && cycles < 400) begin
      @(negedge clk);
      cycles++;
    end
    result = count;
  endtask

  // Expected count: div_half rising edges over the window
  function automatic real expected(input bit long, input realtime period);
    return (long ? 128.0 : 64.0) * 10.0 / period;
  endfunction

  // TESTS
  initial begin
    int result, cycles;
    static realtime periods[5] = '{2.5, 10.0 / 3.0, 2.7, 1.74, 4.1};   // ns, 1.74 is the fastest band

    $timeformat(-9, 1, " ns", 0);

    // Reset
    begin_case();
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #1 check(outputs === 17'd0, "outputs in reset");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    end_case("reset");

    // Known frequencies, both windows. At lock the count is W * M.
    begin_case();
    foreach (periods[k]) begin
      realtime period;
      period = periods[k];
      half_period = period / 2;
      for (int long = 0; long < 2; long++) begin
        real want;
        measure(long, result, cycles);
        want = expected(long, period);
        check(result >= want - 1.0 && result <= want + 1.0,
              $sformatf("period %.3f ns, window %0d: count %0d, expected %.1f", period,
                        long ? 128 : 64, result, want));
        check(cycles == (long ? 128 : 64) + 5, $sformatf("done after %0d cycles", cycles));
      end
    end
    end_case("known_frequencies");

    // Lock counts: M = 4 at N = 16 gives 256 and 512, M = 3 at N = 14 gives 192 and 384
    begin_case();
    half_period = 10.0 / 4 / 2;
    repeat (5) begin
      measure(0, result, cycles);
      check(result >= 255 && result <= 257, $sformatf("M = 4, 64 cycles: %0d", result));
      measure(1, result, cycles);
      check(result >= 511 && result <= 513, $sformatf("M = 4, 128 cycles: %0d", result));
    end
    half_period = 10.0 / 3 / 2;
    repeat (5) begin
      measure(0, result, cycles);
      check(result >= 191 && result <= 193, $sformatf("M = 3, 64 cycles: %0d", result));
      measure(1, result, cycles);
      check(result >= 383 && result <= 385, $sformatf("M = 3, 128 cycles: %0d", result));
    end
    end_case("lock_counts_across_wrap");

    // No div_half, no count
    begin_case();
    half_period = 0;
    #20;
    measure(1, result, cycles);
    check(result == 0, $sformatf("stopped clock counted %0d", result));
    end_case("stopped_clock");

    // One done pulse a window, a new start restarts the window
    begin_case();
    half_period = 1.25;
    repeat (2) @(negedge clk);
    done_pulses = 0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (30) @(negedge clk);
    measure(0, result, cycles);
    check(result >= 255 && result <= 257, $sformatf("count %0d after a restart", result));
    repeat (10) @(negedge clk);
    check(count == result && done_pulses == 1, $sformatf("count %0d, %0d done pulses after the window", count, done_pulses));
    end_case("restart_and_hold");

    // The synchronised code moves one bit a div_half edge, through every wrap of the counter
    begin_case();
    half_period = 0.7;
    begin
      logic [10:0] previous, binary, changed;
      @(posedge div_half) #0.1 previous = dut.ring_gray;
      repeat (5000) begin
        @(posedge div_half) #0.1;
        changed = dut.ring_gray ^ previous;
        check($countones(changed) == 1,
              $sformatf("gray %b after %b", dut.ring_gray, previous));
        previous = dut.ring_gray;
      end
      binary = dut.ring_count;
      @(posedge div_half) #0.1;
      check(dut.ring_count == binary + 1'b1, "ring count does not step by one");
    end
    end_case("gray_one_bit_per_edge");

    $display("freq_cmp_tb: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
