`timescale 1ns/1ps
// Testbench for the reference outage detector.
module ref_watch_tb;

  logic clk = 1'b0;
  logic rst_n;
  logic div_half = 1'b0;
  logic watch = 1'b0;
  logic lost, lost_sync;

  ref_watch dut (.*);

  wire [1:0] outputs = {lost, lost_sync};

  // CLOCKS
  bit      clk_running = 1'b1;
  realtime div_half_period = 2.5;

  always #5 if (clk_running) clk = !clk;

  initial begin
    #0.7;
    forever #(div_half_period / 2) div_half = !div_half;
  end

  int div_edges = 0;
  int edges_at_clk_edge = 0;             // div_half edges up to the last clk_ctl edge

  always @(posedge div_half) div_edges++;
  always @(clk) edges_at_clk_edge = div_edges;

  // CHECKS
  int passed = 0, failed = 0;
  int errors;

  `include "cases.svh"

  task automatic rearm();
    clk_running = 1'b1;
    @(negedge clk) watch = 1'b0;
    repeat (4) @(negedge clk);
    watch = 1'b1;
    repeat (4) @(negedge clk);
  endtask

  // TESTS
  initial begin
    static int seed = 5;
    static realtime periods[5] = '{2.5, 10.0 / 3.0, 1.74, 1.6, 4.0};   // ns, M = 4, M = 3, fastest band

    $timeformat(-9, 1, " ns", 0);

    // Reset
    begin_case();
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #1 check(outputs === 2'b00, "outputs in reset");
    #30 rst_n = 1'b1;
    end_case("reset");

    // No flag while clk_ctl runs, from M = 3 to the fastest band
    begin_case();
    foreach (periods[k]) begin
      div_half_period = periods[k];
      rearm();
      repeat (2000) begin
        @(posedge div_half);
        check(!lost, $sformatf("flag with clk_ctl running, div_half period %.2f ns", periods[k]));
      end
    end
    end_case("no_false_alarm");

    // An outage raises the flag after four div_half cycles without an edge, and the
    // synchroniser and edge detector add at most three
    begin_case();
    foreach (periods[k]) begin
      repeat (6) begin
        int edges_at_stop;
        div_half_period = periods[k];
        rearm();
        repeat ($urandom(seed) % 20) @(posedge div_half);
        #($urandom(seed) % 1000 / 1000.0);
        seed++;
        clk_running = 1'b0;
        edges_at_stop = edges_at_clk_edge;
        while (!lost && div_edges - edges_at_stop < 20) @(posedge div_half or posedge lost);
        check(lost, "no flag after 20 div_half cycles");
        check(div_edges - edges_at_stop >= 4 && div_edges - edges_at_stop <= 7,
              $sformatf("flag after %0d div_half cycles, period %.2f ns", div_edges - edges_at_stop,
                        periods[k]));
        check(!lost_sync, "clk domain moved without a clock");
        repeat (20) @(posedge div_half);
        check(lost, "flag must hold while the outage lasts");
      end
    end
    end_case("outage_in_four_cycles");

    // The flag holds when the reference returns until watch drops
    begin_case();
    div_half_period = 2.5;
    clk_running = 1'b1;
    repeat (2) @(posedge clk);
    #1 check(lost && lost_sync, "flag not brought back to clk_ctl");
    repeat (20) @(posedge clk);
    check(lost, "flag cleared without watch dropping");
    @(negedge clk) watch = 1'b0;
    repeat (4) @(negedge clk);
    check(!lost && !lost_sync, "watch low must clear the flag");
    end_case("flag_held_until_watch_drops");

    // Nothing is flagged while not watching
    begin_case();
    clk_running = 1'b0;
    repeat (40) @(posedge div_half);
    check(!lost, "flag without watch");
    clk_running = 1'b1;
    end_case("no_flag_without_watch");

    $display("ref_watch_tb: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
