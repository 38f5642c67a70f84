`timescale 1ns/1ps
// Testbench for the bank and medium searches around a linear ring model.
module band_search_tb;

  // RING MODEL
  // Equal bank steps in period, about 1 ps a medium code, fine code at mid-range
  localparam real BANK0_PS  = 217.0;
  localparam real BANK_PS   = 35.0;
  localparam real MEDIUM_PS = 1.0;
  localparam real REF_PS    = 5000.0;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start_band = 1'b0;
  logic        start_medium = 1'b0;
  logic        full_medium = 1'b0;
  logic        stop = 1'b0;
  logic        m = 1'b1;
  logic [2:0]  band;
  logic [6:0]  medium_code;
  logic        medium_phase, done, failed, close;
  logic        count_start, long_window, count_done;
  logic [15:0] count;
  logic        div_half = 1'b0;

  band_search dut (.*);

  freq_cmp counter (
    .clk, .rst_n, .div_half, .start (count_start), .long_window, .count, .done (count_done)
  );

  wire [15:0] outputs = {band, medium_code, medium_phase, done, failed, close, count_start, long_window};

  always #5 clk = !clk;

  int  n = 16;
  real scale = 1.0;                      // moves every bank, for a ring that no bank fits

  function automatic real period_ps(input int bank, input int medium_value);
    return scale * (BANK0_PS + BANK_PS * bank + MEDIUM_PS * (medium_value - 64));
  endfunction

  // div_half runs at M / (2 N T0): M prescaler cycles a reference cycle, halved
  initial begin
    #0.3;
    forever #(period_ps(band, medium_code) * n / (3 + m) / 1000.0) div_half = !div_half;
  end

  // CHECKS
  int passed = 0, failed_cases = 0;
  int errors;
  int windows = 0;

  always @(posedge clk) if (count_start) windows++;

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
      failed_cases++;
      $display("FAIL %s: %0d errors", name, errors);
    end
  endtask

  task automatic set_n(input int value);
    n = value;
    m = value >= 16;
  endtask

  task automatic search(input bit band_too, input bit full, output int cycles);
    @(negedge clk);
    windows = 0;
    full_medium = full;
    if (band_too) start_band = 1'b1;
    else start_medium = 1'b1;
    @(negedge clk);
    start_band = 1'b0;
    start_medium = 1'b0;
    cycles = 1;
    while (!done && cycles < 5000) begin
      @(negedge clk);
      cycles++;
    end
  endtask

  // Count error of a bank at medium 64 in a window of 128, as the search sees it
  function automatic real bank_error(input int bank);
    real error;
    error = 128.0 * (3 + m) * (REF_PS / n / period_ps(bank, 64) - 1.0);
    return error < 0 ? -error : error;
  endfunction

  // Medium code that puts the free period nearest the target
  function automatic real ideal_medium(input int bank);
    return 64.0 + (REF_PS / n / scale - BANK0_PS - BANK_PS * bank) / MEDIUM_PS;
  endfunction

  // TESTS
  initial begin
    int cycles;

    $timeformat(-9, 1, " ns", 0);

    // Reset
    begin_case();
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #1 check(!$isunknown(outputs), "unknown output in reset");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    end_case("reset");

    // The nearest bank for every N, then the medium code within three codes of balance,
    // in at most four windows of 128 and five of 64
    begin_case();
    for (int value = 14; value <= 18; value++) begin
      int best;
      set_n(value);
      search(1, 0, cycles);
      best = 0;
      for (int bank = 1; bank < 8; bank++)
        if (bank_error(bank) < bank_error(best)) best = bank;
      check(done && !failed, $sformatf("N = %0d: search failed", value));
      check(band == best || bank_error(band) <= bank_error(best) + 2.0,
            $sformatf("N = %0d: bank %0d, nearest is %0d", value, band, best));
      check(medium_code >= ideal_medium(band) - 3.0 && medium_code <= ideal_medium(band) + 3.0,
            $sformatf("N = %0d: medium %0d, balance at %.1f", value, medium_code, ideal_medium(band)));
      check(windows <= 9 && cycles <= 4 * 133 + 5 * 69 + 4,
            $sformatf("N = %0d: %0d windows in %0d cycles", value, windows, cycles));
      check(medium_code[1:0] == 2'b10, "the two low medium bits must sit at mid-range");
    end
    end_case("nearest_bank_every_n");

    // Bank 0 is counted when the search ends there, and bank 7 at the other end
    begin_case();
    set_n(14);
    scale = 1.6;
    search(1, 0, cycles);
    check(done && !failed && band == 0, $sformatf("bank %0d, expected 0", band));
    scale = 0.78;
    search(1, 0, cycles);
    check(done && !failed && band == 7, $sformatf("bank %0d, expected 7", band));
    scale = 1.0;
    end_case("end_banks");

    // A ring that no bank brings within reach of the medium DAC fails the search
    begin_case();
    set_n(18);
    scale = 0.45;
    search(1, 0, cycles);
    check(done && failed, "no failure with every bank too fast");
    scale = 1.9;
    search(1, 0, cycles);
    check(done && failed, "no failure with every bank too slow");
    scale = 1.0;
    search(1, 0, cycles);
    check(done && !failed, "failure with a bank in reach");
    end_case("no_band_fails");

    // Medium search alone keeps the bank; all seven bits land within a code and pass the check
    begin_case();
    set_n(16);
    search(1, 0, cycles);
    begin
      logic [2:0] kept;
      kept = band;
      scale = 1.01;
      search(0, 1, cycles);
      check(band == kept, "bank moved in the medium search");
      check(medium_code >= ideal_medium(band) - 1.5 && medium_code <= ideal_medium(band) + 1.5,
            $sformatf("medium %0d, balance at %.1f", medium_code, ideal_medium(band)));
      check(close, "check window not close after a full search");
      check(windows == 8, $sformatf("%0d windows, expected seven and a check", windows));
      scale = 1.3;
      search(0, 1, cycles);
      check(!close, "check window close with the medium DAC at its end");
      scale = 1.0;
    end
    end_case("medium_search_and_check");

    // Stop ends a search
    begin_case();
    @(negedge clk) start_band = 1'b1;
    @(negedge clk) start_band = 1'b0;
    repeat (50) @(negedge clk);
    stop = 1'b1;
    @(negedge clk) stop = 1'b0;
    windows = 0;
    repeat (600) begin
      @(negedge clk);
      check(!done && !medium_phase, "search went on after stop");
    end
    check(windows == 0, "window started after stop");
    end_case("stop");

    $display("band_search_tb: %0d passed, %0d failed", passed, failed_cases);
    $finish;
  end

endmodule
