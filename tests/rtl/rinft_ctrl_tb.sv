`timescale 1ns/1ps
// Testbench for rinft_ctrl: registers, sequencer and the loop closed around a linear ring model.
module rinft_ctrl_tb;

  // RING AND COMPARATOR MODEL
  // Equal bank steps in period, 1 ps a medium code, 63 fine codes over 2.1 medium codes,
  // and the DCDL of the behavioural comparator.
  localparam real BANK0_PS       = 217.0;
  localparam real BANK_PS        = 35.0;
  localparam real MEDIUM_PS      = 1.0;
  localparam real FINE_PS        = 1.0 / 30.0;
  localparam real DCDL_FIXED_PS  = 150.0;
  localparam real DCDL_COARSE_PS = 40.0;
  localparam real DCDL_FINE_PS   = 3.0;
  localparam real REF_PS         = 5000.0;

  logic         clk_ctl = 1'b0;
  logic         rst_n;
  logic         div_half = 1'b0;
  logic         early = 1'b0;
  logic [3:0]   reg_addr = 4'd0;
  logic [15:0]  reg_wdata = 16'd0;
  logic         reg_we = 1'b0;
  logic [15:0]  reg_rdata;
  logic         en;
  logic [2:0]   band;
  logic [126:0] medium_therm;
  logic [62:0]  fine_therm;
  logic [3:0]   coarse;
  logic [30:0]  dcdl_fine_therm;
  logic         arm_t1, inject, load, m, locked;
  logic [2:0]   s;

  rinft_ctrl dut (.*);

  wire [285:0] outputs = {reg_rdata, en, band, medium_therm, fine_therm, coarse, dcdl_fine_therm,
                          arm_t1, inject, load, m, s, locked};

  real scale = 1.0;                      // ring period against the nominal banks
  int  n = 16;

  function automatic real period_ps();
    return scale * (BANK0_PS + BANK_PS * band + MEDIUM_PS * ($countones(medium_therm) - 64) +
                    FINE_PS * ($countones(fine_therm) - 32));
  endfunction

  function automatic real t1_minus_t0_ps();
    return REF_PS - n * period_ps();
  endfunction

  function automatic real dcdl_ps();
    return DCDL_FIXED_PS + DCDL_COARSE_PS * coarse + DCDL_FINE_PS * $countones(dcdl_fine_therm);
  endfunction

  // REFERENCE AND LOGIC CLOCK
  logic ref_clk = 1'b0;
  bit   reference_on = 1'b1;

  always #2.5 if (reference_on) ref_clk = !ref_clk;
  always @(posedge ref_clk) clk_ctl <= !clk_ctl;

  // div_half: M / (2 N T0) while the bias is on. With startup_burst the ring's first
  // cycles at small swing give eight short div_half cycles, then 10 ns of none.
  bit startup_burst = 1'b0;

  initial begin
    #0.37;
    forever begin
      if (en !== 1'b1) begin
        div_half = 1'b0;
        wait (en === 1'b1);
        if (startup_burst) begin
          #20;
          repeat (16) #0.3 div_half = !div_half;
          #10;
        end
      end
      #(period_ps() * n / (3 + m) / 1000.0) div_half = !div_half;
    end
  end

  // Comparison mid-cycle under the settings of the last edge, decision held for the next
  // edge. Without injection the T1 interval is a free period too.
  always @(posedge clk_ctl) begin
    bit decision;
    #5 decision = ((arm_t1 && inject ? period_ps() + t1_minus_t0_ps() : period_ps()) > dcdl_ps());
    #2.5 early = decision;
  end

  // CHECKS
  int passed = 0, failed = 0;
  int errors;

  `include "cases.svh"

  // REGISTER ACCESS
  localparam int CTRL = 0, STATUS = 1, BAND = 2, FINE = 3, LOCKCFG = 4, COUNT = 5, STARTCFG = 6;

  task automatic write(input int address, input int data);
    @(negedge clk_ctl);
    reg_addr = 4'(address);
    reg_wdata = 16'(data);
    reg_we = 1'b1;
    @(negedge clk_ctl);
    reg_we = 1'b0;
  endtask

  // Reads come from a snapshot of every address, taken by sample()
  logic [15:0] snapshot[16];

  task automatic sample();
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      #0.001 snapshot[address] = reg_rdata;
    end
  endtask

  function automatic logic [15:0] read(input int address);
    return snapshot[address];
  endfunction

  function automatic int ctrl_word(input int n_value, input bit start, input bit manual = 0,
                                   input int gear = 0, input bit short_window = 0,
                                   input bit dcdl_manual = 0, input bit free_run = 0);
    return 1 | (n_value << 1) | (start << 6) | (manual << 7) | (gear << 8) | (short_window << 10) |
           (dcdl_manual << 11) | (free_run << 12);
  endfunction

  function automatic int fine_word(input int coarse_value, input int dcdl_value, input int fine_value);
    return (coarse_value << 11) | (dcdl_value << 6) | fine_value;
  endfunction

  function automatic int state();
    logic [15:0] status;
    status = read(STATUS);
    return status[7:4];
  endfunction

  // Cycles until the lock pin, or the limit, recording the states passed
  int visited[16];

  task automatic wait_lock(input int limit, output int cycles);
    foreach (visited[k]) visited[k] = 0;
    cycles = 0;
    while (!locked && cycles < limit) begin
      @(negedge clk_ctl);
      sample();
      visited[state()]++;
      cycles++;
    end
  endtask

  // Manual start from band 3, medium 25 and fine 20 with DCDL code 3, 14 (312 ps, T0 at N = 16)
  task automatic manual_start(input int gear = 0, input bit free_run = 0);
    n = 16;
    write(CTRL, 0);
    write(CTRL, ctrl_word(16, 0, 1, gear, 0, 1, free_run));
    write(BAND, {1'b0, 7'd25, 5'd0, 3'd3});
    write(FINE, fine_word(3, 14, 20));
    write(CTRL, ctrl_word(16, 1, 1, gear, 0, 1, free_run));
  endtask

  // Cycles spent in each state from a start until acquisition, sampled between edges
  task automatic states_to_acquire(input int limit, output int cycles);
    foreach (visited[k]) visited[k] = 0;
    cycles = 0;
    while (dut.state != 7 && cycles < limit) begin
      visited[dut.state]++;
      @(negedge clk_ctl);
      cycles++;
    end
  endtask

  task automatic cold_start(input int n_value, input int limit, output int cycles);
    n = n_value;
    write(CTRL, 0);
    repeat (4) @(negedge clk_ctl);
    write(CTRL, ctrl_word(n_value, 1));
    wait_lock(limit, cycles);
  endtask

  // TESTS
  initial begin
    int cycles;
    logic [15:0] value;
    static int bad_words[4] = '{13, 19, 0, 31};

    $timeformat(-9, 1, " ns", 0);

    // Reset
    begin_case();
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #1 check(!$isunknown(outputs), "unknown output in reset");
    repeat (4) @(negedge clk_ctl);
    rst_n = 1'b1;
    repeat (4) @(negedge clk_ctl);
    check(!$isunknown(outputs), "unknown output after reset");
    check(!en && load && !inject && !locked && m && s == 0, "idle outputs");
    sample();
    check(read(CTRL) == 16'h0020, $sformatf("ctrl %h after reset", read(CTRL)));
    check(read(STATUS) == 16'h0000, $sformatf("status %h after reset", read(STATUS)));
    check(read(LOCKCFG) == {2'd0, 7'd48, 7'd16}, $sformatf("lockcfg %h after reset", read(LOCKCFG)));
    check(read(STARTCFG) == 16'h1008, $sformatf("startcfg %h after reset", read(STARTCFG)));
    end_case("reset");

    // Register map: unused addresses read 0, read-only fields ignore writes
    begin_case();
    for (int address = 7; address < 16; address++) begin
      write(address, 16'hffff);
      sample();
      check(read(address) == 0, $sformatf("address %0d reads %h", address, read(address)));
    end
    write(STATUS, 16'hffff);
    sample();
    check(read(STATUS) == 0, "status took a write");
    write(COUNT, 16'h1234);
    sample();
    check(read(COUNT) == 0, "count took a write");
    write(CTRL, 16'hffbe);
    sample();
    value = read(CTRL);
    check(value == 16'h1fbe, $sformatf("ctrl reads %h, expected 1fbe (start reads 0)", value));
    write(CTRL, 16'h0020);
    write(BAND, 16'h7f07);
    write(FINE, 16'hffff);
    sample();
    check(read(BAND) == {1'b0, 7'd64, 5'd0, 3'd0} && read(FINE) == 16'd32,
          $sformatf("band %h fine %h took writes outside manual mode", read(BAND), read(FINE)));
    write(CTRL, 16'h00a0);
    write(BAND, 16'h7f06);
    write(FINE, 16'hffff);
    sample();
    check(read(BAND) == 16'h7f06 && read(FINE) == 16'h003f,
          $sformatf("band %h fine %h in manual mode", read(BAND), read(FINE)));
    check(band == 3'd6 && $countones(medium_therm) == 127 && $countones(fine_therm) == 63,
          "manual codes not on the DAC outputs");
    write(CTRL, 16'h0020);
    write(LOCKCFG, 16'hffff);
    sample();
    check(read(LOCKCFG) == 16'h3fff, $sformatf("lockcfg reads %h", read(LOCKCFG)));
    write(LOCKCFG, {2'd0, 7'd48, 7'd16});
    write(STARTCFG, 16'ha53c);
    sample();
    check(read(STARTCFG) == 16'ha53c, $sformatf("startcfg reads %h", read(STARTCFG)));
    write(STARTCFG, 16'h1008);
    end_case("register_map");

    // N outside 14 to 18 fails at once: no injection, no lock, loop held
    begin_case();
    foreach (bad_words[k]) begin
      int bad;
      bad = bad_words[k];
      write(CTRL, ctrl_word(bad, 1));
      repeat (300) begin
        @(negedge clk_ctl);
        check(!inject && !locked && load && !en, "loop not held");
      end
      sample();
      value = read(STATUS);
      check(value[2] && value[7:4] == 9, $sformatf("N = %0d: status %h", bad, value));
    end
    write(CTRL, ctrl_word(16, 1));
    repeat (3) @(negedge clk_ctl);
    sample();
    value = read(STATUS);
    check(!value[2] && value[7:4] == 1, $sformatf("a valid start left status %h", value));
    end_case("n_out_of_range_fails");

    // Cold start at every N: states in order, lock within 20 us, T1 - T0 small
    for (int value_n = 14; value_n <= 18; value_n++) begin
      begin_case();
      cold_start(value_n, 2000, cycles);
      check(locked, $sformatf("N = %0d: no lock in %0d cycles", value_n, cycles));
      check(cycles < 2000, "lock took over 20 us");
      for (int k = 1; k <= 7; k++)
        check(visited[k] > 0, $sformatf("state %0d never visited", k));
      check(visited[9] == 0 && visited[10] == 0, "failed or reference-lost state visited");
      check(m == (value_n >= 16) && s == (value_n >= 16 ? value_n - 16 : value_n - 12), "m and s");
      repeat (400) @(negedge clk_ctl);
      sample();
      check(locked && state() == 8, $sformatf("not tracking, state %0d", state()));
      check(t1_minus_t0_ps() < 5.0 && t1_minus_t0_ps() > -5.0,
            $sformatf("T1 - T0 %.2f ps", t1_minus_t0_ps()));
      $display("  N = %0d: lock after %0d cycles, bank %0d, T1 - T0 %.2f ps", value_n, cycles, band,
               t1_minus_t0_ps());
      end_case($sformatf("cold_start_n%0d", value_n));
    end

    // Manual mode skips both searches and starts from the register codes
    begin_case();
    n = 16;
    write(CTRL, ctrl_word(16, 0, 1));
    write(BAND, {1'b0, 7'd25, 5'd0, 3'd3});
    write(FINE, 20);
    write(CTRL, ctrl_word(16, 1, 1));
    repeat (2) @(negedge clk_ctl);
    check($countones(medium_therm) == 25 && $countones(fine_therm) == 20 && band == 3, "presets");
    wait_lock(2000, cycles);
    check(locked, "no lock in manual mode");
    check(visited[2] == 0 && visited[3] == 0, "a search ran in manual mode");
    check(band == 3, "bank moved in manual mode");
    end_case("manual_mode");

    // A ring that no bank reaches fails the calibration and never injects
    begin_case();
    scale = 0.5;
    cold_start(16, 3000, cycles);
    sample();
    value = read(STATUS);
    check(!locked && value[2] && value[7:4] == 9, $sformatf("status %h", value));
    check(visited[5] == 0 && visited[7] == 0, "injection after a failed search");
    scale = 1.0;
    end_case("no_band_fails");

    // Clearing enable returns to idle with en low; enable and start restart
    begin_case();
    cold_start(17, 2000, cycles);
    write(CTRL, ctrl_word(17, 0) & ~1);
    repeat (3) @(negedge clk_ctl);
    sample();
    check(state() == 0 && !en && load && !inject && !locked, "not idle after enable cleared");
    write(CTRL, ctrl_word(17, 0));
    repeat (20) @(negedge clk_ctl);
    sample();
    check(state() == 0, "left idle without start");
    write(CTRL, ctrl_word(17, 1));
    wait_lock(2000, cycles);
    check(locked, "no lock after restart");
    end_case("enable_and_restart");

    // Gear overrides: 1 holds single fine steps, 2 freezes the codes
    begin_case();
    write(CTRL, ctrl_word(17, 0, 0, 1));
    repeat (4) @(negedge clk_ctl);
    repeat (300) begin
      @(negedge clk_ctl);
      sample();
      value = read(STATUS);
      check(value[9:8] != 2'd2, "tracking gear with override 1");
    end
    write(CTRL, ctrl_word(17, 0, 0, 2));
    begin
      int medium_before, fine_before;
      @(negedge clk_ctl);
      medium_before = $countones(medium_therm);
      fine_before = $countones(fine_therm);
      scale = 1.002;
      repeat (300) @(negedge clk_ctl);
      check($countones(medium_therm) == medium_before && $countones(fine_therm) == fine_before,
            "codes moved with override 2");
      write(CTRL, ctrl_word(17, 0));
      repeat (600) @(negedge clk_ctl);
      check(t1_minus_t0_ps() < 5.0 && t1_minus_t0_ps() > -5.0,
            $sformatf("T1 - T0 %.2f ps after the override", t1_minus_t0_ps()));
      scale = 1.0;
    end
    end_case("gear_overrides");

    // Short lock window through ctrl[10]
    begin_case();
    n = 16;
    write(CTRL, 0);
    write(CTRL, ctrl_word(16, 1, 0, 0, 1));
    wait (dut.state == 7);
    cycles = 0;
    while (!locked && cycles < 400) begin
      @(negedge clk_ctl);
      cycles++;
    end
    check(locked && cycles < 100, $sformatf("short window lock after %0d cycles in acquisition", cycles));
    end_case("short_lock_window");

    // Reference outage while locked
    begin_case();
    cold_start(18, 2000, cycles);
    repeat (200) @(negedge clk_ctl);
    begin
      int edges, inject_back;
      logic [2:0] bank_before;
      bank_before = band;
      check(locked && inject, "not locked before the outage");
      reference_on = 1'b0;
      edges = 0;
      while (inject && edges < 20) begin
        @(posedge div_half);
        edges++;
      end
      check(!inject && !locked, $sformatf("inject %0d locked %0d after %0d div_half cycles", inject,
                                          locked, edges));
      check(edges <= 10, $sformatf("outage seen after %0d div_half cycles", edges));
      sample();
      value = read(STATUS);
      check(value[1] && value[3], $sformatf("status %h during the outage", value));
      #2000;
      check(!inject && !locked, "inject or locked during the outage");
      reference_on = 1'b1;
      foreach (visited[k]) visited[k] = 0;
      inject_back = 0;
      cycles = 0;
      while (cycles < 3000 && !locked) begin
        @(negedge clk_ctl);
        sample();
        visited[state()]++;
        cycles++;
        if (inject && !inject_back) begin
          int error;
          inject_back = cycles;
          sample();
          error = read(COUNT) - 64 * (3 + m);
          check(error <= 2 && error >= -2, $sformatf("injection with a count error of %0d", error));
          $display("  outage seen after %0d div_half cycles, injection %0d cycles after the return, count error %0d",
                   edges, cycles, error);
          check(band == bank_before, "bank moved after the outage");
        end
        if (cycles < 4) check(!inject, "inject before the medium search");
      end
      sample();
      value = read(STATUS);
      check(locked && value[1] && value[3], $sformatf("locked %0d, status %h after the outage", locked, value));
      check(visited[10] > 0 && visited[3] > 0 && visited[2] == 0, "no restart at the medium search");
      write(CTRL, ctrl_word(18, 1));
      @(negedge clk_ctl);
      sample();
      value = read(STATUS);
      check(!value[1] && !value[3], $sformatf("start left status %h", value));
    end
    end_case("reference_outage");

    // An outage during the bank search restarts the bank search, and the loop locks on the
    // bank that an undisturbed search finds
    begin_case();
    begin
      logic [2:0] bank_undisturbed;
      cold_start(15, 2000, cycles);
      bank_undisturbed = band;
      write(CTRL, 0);
      repeat (4) @(negedge clk_ctl);
      write(CTRL, ctrl_word(15, 1));
      wait (dut.state == 2);
      repeat (200) @(negedge clk_ctl);
      reference_on = 1'b0;
      #1000;
      reference_on = 1'b1;
      foreach (visited[k]) visited[k] = 0;
      cycles = 0;
      while (!locked && cycles < 3000) begin
        @(negedge clk_ctl);
        sample();
        visited[state()]++;
        cycles++;
      end
      check(locked, "no lock after an outage in the bank search");
      check(visited[10] > 0 && visited[2] > 0, "bank search not restarted");
      check(band == bank_undisturbed, $sformatf("bank %0d, undisturbed search found %0d", band,
                                                bank_undisturbed));
    end
    end_case("outage_during_bank_search");

    // After an outage a ring that the medium DAC cannot bring within T/4 fails the calibration
    // after four medium searches, and never injects
    begin_case();
    cold_start(16, 2000, cycles);
    reference_on = 1'b0;
    #2000;
    scale = 1.3;
    reference_on = 1'b1;
    cycles = 0;
    foreach (visited[k]) visited[k] = 0;
    while (cycles < 4000 && state() != 9) begin
      @(negedge clk_ctl);
      sample();
      visited[state()]++;
      cycles++;
      check(!inject && !locked, "injection without a close count");
    end
    value = read(STATUS);
    check(value[2] && value[7:4] == 9, $sformatf("status %h after four medium searches", value));
    check(cycles > 4 * 8 * 64, $sformatf("failed after %0d cycles, before four searches", cycles));
    scale = 1.0;
    end_case("outage_without_a_close_count_fails");

    // Lock lost stays set until start
    begin_case();
    cold_start(16, 2000, cycles);
    repeat (100) @(negedge clk_ctl);
    scale = 1.006;                       // a step the tracker cannot follow within the window
    cycles = 0;
    while (locked && cycles < 400) begin
      @(negedge clk_ctl);
      cycles++;
    end
    repeat (2) @(negedge clk_ctl);
    sample();
    value = read(STATUS);
    check(!locked && value[1], $sformatf("lock kept after a step, status %h", value));
    repeat (1500) @(negedge clk_ctl);
    sample();
    value = read(STATUS);
    check(value[1], "lock lost cleared without start");
    check(locked, "no relock after the step");
    scale = 1.0;
    end_case("lock_lost_sticky");

    // Ring start-up burst on div_half during bias settle is no outage
    begin_case();
    startup_burst = 1'b1;
    write(CTRL, 0);
    repeat (4) @(negedge clk_ctl);
    cold_start(16, 2000, cycles);
    sample();
    value = read(STATUS);
    check(locked && !value[3] && !value[1], $sformatf("status %h after a start-up burst", value));
    startup_burst = 1'b0;
    end_case("startup_burst_in_bias_settle");

    // Manual start with the written DCDL code: no search cycle, the code on the outputs at
    // once, a calibration cycle first and the first T1 decision two cycles after the load
    begin_case();
    begin
      int searching_cycles, dcdl_cycles, load_cycle;
      manual_start();
      searching_cycles = 0;
      dcdl_cycles = 0;
      cycles = 0;
      while (!dut.comparator.done && cycles < 200) begin
        @(posedge clk_ctl) #1;
        cycles++;
        if (dut.comparator.searching) searching_cycles++;
        if (dut.state == 6) dcdl_cycles++;
        check(!inject || dut.state >= 5, "inject before pull-in");
      end
      check(searching_cycles == 0, $sformatf("%0d search cycles with dcdl_manual", searching_cycles));
      check(coarse == 3 && $countones(dcdl_fine_therm) == 14,
            $sformatf("coarse %0d dcdl fine %0d at the load", coarse, $countones(dcdl_fine_therm)));
      check(!arm_t1 && !dut.t1_valid, "first cycle after the load is not a calibration cycle");
      @(posedge clk_ctl) #1;
      if (dut.state == 6) dcdl_cycles++;
      check(arm_t1 && !dut.t1_valid, "second cycle after the load is not a T1 cycle");
      @(posedge clk_ctl) #1;
      check(dut.t1_valid, "no T1 decision two cycles after the load");
      check(dcdl_cycles == 2 && dut.state == 7, $sformatf("%0d cycles in the DCDL state", dcdl_cycles));
      sample();
      value = read(FINE);
      check(value[14:11] == 3, $sformatf("fine register reads %h", value));
      wait_lock(2000, cycles);
      check(locked, "no lock from the written DCDL code");
      check(visited[2] == 0 && visited[3] == 0, "a search ran in manual mode");
    end
    end_case("dcdl_manual_start");

    // Without a write, the DCDL code after reset is the search's first trial
    begin_case();
    rst_n = 1'b0;
    repeat (2) @(negedge clk_ctl);
    rst_n = 1'b1;
    repeat (4) @(negedge clk_ctl);
    write(CTRL, ctrl_word(16, 1, 1, 0, 0, 1));
    cycles = 0;
    while (!dut.comparator.done && cycles < 200) begin
      @(posedge clk_ctl) #1;
      cycles++;
      check(!dut.comparator.searching, "search with dcdl_manual");
    end
    check(coarse == 8 && $countones(dcdl_fine_therm) == 16,
          $sformatf("coarse %0d dcdl fine %0d after reset", coarse, $countones(dcdl_fine_therm)));
    write(CTRL, 0);
    end_case("dcdl_manual_reset_code");

    // Bias-settle and pull-in last as many cycles as startcfg gives, 0 counting as 1
    begin_case();
    begin
      static int counts[4][2] = '{'{8, 16}, '{3, 5}, '{0, 0}, '{40, 255}};
      foreach (counts[k]) begin
        int bias_expected, pull_in_expected;
        bias_expected = counts[k][0] == 0 ? 1 : counts[k][0];
        pull_in_expected = counts[k][1] == 0 ? 1 : counts[k][1];
        write(CTRL, 0);
        write(STARTCFG, (counts[k][1] << 8) | counts[k][0]);
        sample();
        check(read(STARTCFG) == 16'((counts[k][1] << 8) | counts[k][0]),
              $sformatf("startcfg reads %h", read(STARTCFG)));
        manual_start();
        states_to_acquire(1000, cycles);
        check(visited[1] == bias_expected && visited[5] == pull_in_expected && visited[4] == 4,
              $sformatf("counts %0d, %0d: bias settle %0d, align %0d, pull-in %0d cycles", counts[k][0],
                        counts[k][1], visited[1], visited[4], visited[5]));
      end
      write(STARTCFG, 16'h1008);
    end
    end_case("start_counts");

    // free_run holds inject low from pull-in through acquisition while the comparator
    // calibrates on the free period; the frozen codes stay
    begin_case();
    manual_start(2, 1);
    foreach (visited[k]) visited[k] = 0;
    repeat (400) begin
      @(negedge clk_ctl);
      visited[dut.state]++;
      check(!inject, "inject in free run");
    end
    check(visited[5] > 0 && visited[6] > 0 && visited[7] > 0 && visited[9] == 0,
          $sformatf("free run visited pull-in %0d, DCDL %0d, acquisition %0d, failed %0d cycles",
                    visited[5], visited[6], visited[7], visited[9]));
    check($countones(medium_therm) == 25 && $countones(fine_therm) == 20 && band == 3,
          "frozen codes moved in free run");
    check(coarse == 3 && dcdl_ps() > period_ps() - 3.0 && dcdl_ps() < period_ps() + 3.0,
          $sformatf("DCDL %.1f ps against a free period of %.1f ps", dcdl_ps(), period_ps()));
    end_case("free_run_from_start");

    // free_run set while tracking drops inject at once and holds it low, and clearing it
    // brings injection back and the loop relocks
    begin_case();
    cold_start(16, 2000, cycles);
    repeat (400) @(negedge clk_ctl);
    check(locked && dut.state == 8, "not tracking before free run");
    write(CTRL, ctrl_word(16, 0, 0, 2, 0, 0, 1));
    check(inject, "inject dropped at the register edge");
    @(negedge clk_ctl);
    check(!inject, "inject one cycle after free run was set");
    repeat (300) begin
      @(negedge clk_ctl);
      check(!inject && dut.state == 8, $sformatf("inject %0d state %0d in free run", inject, dut.state));
    end
    write(CTRL, ctrl_word(16, 0));
    @(negedge clk_ctl);
    check(inject, "no injection one cycle after free run was cleared");
    repeat (2000) @(negedge clk_ctl);
    check(locked && t1_minus_t0_ps() < 5.0 && t1_minus_t0_ps() > -5.0,
          $sformatf("locked %0d, T1 - T0 %.2f ps after free run", locked, t1_minus_t0_ps()));
    end_case("free_run_while_tracking");

    // A fine write while tracking moves the fine code at the next edge, keeps medium, gear and the
    // DCDL code, and the loop pulls the code back. Frozen, the code stays where it was put.
    begin_case();
    begin
      int medium_before, fine_before;
      logic [1:0] gear_before;
      logic [8:0] dcdl_before;
      manual_start();
      wait_lock(2000, cycles);
      repeat (400) @(negedge clk_ctl);
      check(locked && dut.state == 8, "not tracking before the fine write");
      fine_before = $countones(fine_therm);
      dcdl_before = dut.registers.manual_dcdl;
      write(FINE, fine_word(9, 9, fine_before > 32 ? fine_before - 30 : fine_before + 30));
      medium_before = $countones(medium_therm);
      gear_before = dut.gear;
      @(negedge clk_ctl);
      check($countones(fine_therm) == (fine_before > 32 ? fine_before - 30 : fine_before + 30),
            $sformatf("fine %0d after a write of %0d", $countones(fine_therm),
                      fine_before > 32 ? fine_before - 30 : fine_before + 30));
      check($countones(medium_therm) == medium_before && dut.gear == gear_before, "medium or gear moved");
      check(coarse == 3 && dut.registers.manual_dcdl == dcdl_before, "DCDL code taken while tracking");
      repeat (1500) @(negedge clk_ctl);
      check(locked && t1_minus_t0_ps() < 5.0 && t1_minus_t0_ps() > -5.0,
            $sformatf("locked %0d, T1 - T0 %.2f ps after the fine step", locked, t1_minus_t0_ps()));
      write(CTRL, ctrl_word(16, 0, 1, 2, 0, 1));
      write(FINE, fine_word(0, 0, 10));
      @(negedge clk_ctl);
      check($countones(fine_therm) == 10, $sformatf("frozen fine %0d after a write of 10", $countones(fine_therm)));
      repeat (200) @(negedge clk_ctl);
      check($countones(fine_therm) == 10, "frozen fine moved after the write");
      write(CTRL, 0);
    end
    end_case("fine_write_while_tracking");

    $display("rinft_ctrl_tb: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
