`timescale 1ns/1ps
// Testbench for the register block.
module regs_tb;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic        enable, start, manual, short_window, dcdl_manual, free_run;
  logic [4:0]  n_code;
  logic [1:0]  gear_override;
  logic [2:0]  manual_band;
  logic [6:0]  manual_medium;
  logic [5:0]  manual_fine;
  logic [8:0]  manual_dcdl;
  logic        fine_write;
  logic [6:0]  lock_threshold, loss_threshold;
  logic [7:0]  bias_cycles, pull_in_cycles;
  logic        tracking = 1'b0;

  // Read-only fields with distinct values
  logic        locked = 1'b1, lock_lost = 1'b0, cal_failed = 1'b1, ref_lost = 1'b0;
  logic [3:0]  state = 4'd10;
  logic [1:0]  gear = 2'd3;
  logic [2:0]  band = 3'd5;
  logic [6:0]  medium_code = 7'd99;
  logic [5:0]  fine = 6'd41;
  logic [3:0]  coarse = 4'd9;
  logic [4:0]  dcdl_fine = 5'd22;
  logic [15:0] count = 16'd12345;

  regs dut (.*);

  wire [84:0] outputs = {reg_rdata, enable, start, manual, short_window, dcdl_manual, free_run, n_code,
                         gear_override, manual_band, manual_medium, manual_fine, manual_dcdl, fine_write,
                         lock_threshold, loss_threshold, bias_cycles, pull_in_cycles};

  // A second instance with other start counts, for their reset values
  logic [7:0]  other_bias_cycles, other_pull_in_cycles;

  regs #(.BIAS_SETTLE_CYCLES(3), .PULL_IN_CYCLES(255)) other (
    .clk, .rst_n, .reg_addr, .reg_wdata, .reg_we (1'b0), .reg_rdata (), .enable (), .n_code (),
    .start (), .manual (), .gear_override (), .short_window (), .dcdl_manual (), .free_run (),
    .manual_band (), .manual_medium (), .manual_fine (), .manual_dcdl (), .fine_write (),
    .lock_threshold (), .loss_threshold (), .bias_cycles (other_bias_cycles),
    .pull_in_cycles (other_pull_in_cycles), .tracking, .locked, .lock_lost, .cal_failed, .ref_lost,
    .state, .gear, .band, .medium_code, .fine, .coarse, .dcdl_fine, .count
  );

  always #5 clk = !clk;

  // CHECKS
  int passed = 0, failed = 0;
  int errors;
  int start_cycles = 0;
  int fine_write_cycles = 0;

  always @(posedge clk) if (start) start_cycles++;
  always @(posedge clk) if (fine_write) fine_write_cycles++;

  `include "cases.svh"

  task automatic write(input int address, input int data);
    @(negedge clk);
    reg_addr = 4'(address);
    reg_wdata = 16'(data);
    reg_we = 1'b1;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  task automatic read(input int address, output logic [15:0] data);
    @(negedge clk);
    reg_addr = 4'(address);
    #1 data = reg_rdata;
  endtask

  // TESTS
  initial begin
    logic [15:0] value;

    $timeformat(-9, 1, " ns", 0);

    // Reset values
    begin_case();
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #1 check(!$isunknown(outputs), "unknown output in reset");
    check(!enable && n_code == 16 && !start && !manual && gear_override == 0 && !short_window &&
          !dcdl_manual && !free_run, "ctrl reset value");
    check(manual_band == 4 && manual_medium == 64 && manual_fine == 32 && manual_dcdl == 9'h110 &&
          !fine_write, "manual code reset values");
    check(lock_threshold == 16 && loss_threshold == 48, "lockcfg reset value");
    check(bias_cycles == 8 && pull_in_cycles == 16, "startcfg reset value");
    check(other_bias_cycles == 3 && other_pull_in_cycles == 255, "startcfg reset value from the parameters");
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    end_case("reset");

    // Read-only fields and the read map
    begin_case();
    read(1, value);
    check(value == {6'd0, 2'd3, 4'd10, 1'b0, 1'b1, 1'b0, 1'b1}, $sformatf("status %h", value));
    read(2, value);
    check(value == {1'b0, 7'd99, 5'd0, 3'd5}, $sformatf("band %h", value));
    read(3, value);
    check(value == {1'b0, 4'd9, 5'd22, 6'd41}, $sformatf("fine %h", value));
    read(5, value);
    check(value == 16'd12345, $sformatf("count %h", value));
    write(1, 16'h0000);
    write(5, 16'h0000);
    read(1, value);
    check(value == {6'd0, 2'd3, 4'd10, 1'b0, 1'b1, 1'b0, 1'b1}, "status took a write");
    read(5, value);
    check(value == 16'd12345, "count took a write");
    end_case("read_only_fields");

    // Unused addresses read 0, before and after a write
    begin_case();
    for (int address = 7; address < 16; address++) begin
      read(address, value);
      check(value == 0, $sformatf("address %0d reads %h", address, value));
      write(address, 16'hffff);
      read(address, value);
      check(value == 0, $sformatf("address %0d reads %h after a write", address, value));
    end
    end_case("unused_addresses_read_zero");

    // ctrl fields; start is a single cycle and reads 0
    begin_case();
    start_cycles = 0;
    write(0, 16'hffff);
    check(enable && n_code == 31 && manual && gear_override == 3 && short_window && dcdl_manual &&
          free_run, "ctrl fields");
    read(0, value);
    check(value == 16'h1fbf, $sformatf("ctrl reads %h", value));
    repeat (3) @(negedge clk);
    check(start_cycles == 1, $sformatf("start high for %0d cycles", start_cycles));
    write(0, 16'h0800);
    check(dcdl_manual && !free_run && !enable && !manual, "dcdl_manual alone");
    read(0, value);
    check(value == 16'h0800, $sformatf("ctrl reads %h after dcdl_manual alone", value));
    write(0, 16'h1000);
    check(!dcdl_manual && free_run, "free_run alone");
    read(0, value);
    check(value == 16'h1000, $sformatf("ctrl reads %h after free_run alone", value));
    end_case("ctrl_and_start");

    // Manual codes take writes only in manual mode. The DCDL field reads the comparator's code,
    // not the written one.
    begin_case();
    fine_write_cycles = 0;
    write(0, 16'h0020);
    write(2, {1'b0, 7'd12, 5'd0, 3'd2});
    write(3, 16'hffff);
    check(manual_band == 4 && manual_medium == 64 && manual_fine == 32 && manual_dcdl == 9'h110,
          "writes taken outside manual mode");
    check(fine_write_cycles == 0, "fine write pulse outside manual mode");
    write(0, 16'h0080);
    write(2, {1'b0, 7'd12, 5'd0, 3'd2});
    write(3, {1'b0, 4'd5, 5'd19, 6'd63});
    check(manual_band == 2 && manual_medium == 12 && manual_fine == 63, "writes lost in manual mode");
    check(manual_dcdl == {4'd5, 5'd19}, $sformatf("written DCDL code %h", manual_dcdl));
    read(3, value);
    check(value[14:6] == {4'd9, 5'd22}, "DCDL field does not read the comparator code");
    check(fine_write_cycles == 1, $sformatf("fine write pulse for %0d cycles", fine_write_cycles));
    end_case("manual_codes");

    // While the tracker runs a fine write keeps the DCDL code written before
    begin_case();
    fine_write_cycles = 0;
    tracking = 1'b1;
    write(3, {1'b0, 4'd15, 5'd1, 6'd7});
    @(negedge clk);
    check(manual_fine == 7 && manual_dcdl == {4'd5, 5'd19}, $sformatf("fine %0d DCDL %h while tracking",
                                                                     manual_fine, manual_dcdl));
    check(fine_write_cycles == 1, $sformatf("fine write pulse for %0d cycles", fine_write_cycles));
    tracking = 1'b0;
    write(3, {1'b0, 4'd15, 5'd1, 6'd7});
    check(manual_dcdl == {4'd15, 5'd1}, "DCDL code not taken after tracking");
    end_case("fine_write_while_tracking");

    // startcfg
    begin_case();
    write(6, 16'ha53c);
    check(bias_cycles == 8'h3c && pull_in_cycles == 8'ha5, "startcfg fields");
    read(6, value);
    check(value == 16'ha53c, $sformatf("startcfg reads %h", value));
    write(6, 16'h0000);
    read(6, value);
    check(value == 16'h0000 && bias_cycles == 0 && pull_in_cycles == 0, "startcfg of 0");
    end_case("startcfg");

    // lockcfg
    begin_case();
    write(4, {2'b11, 7'd100, 7'd5});
    check(lock_threshold == 5 && loss_threshold == 100, "lockcfg fields");
    read(4, value);
    check(value == {2'b00, 7'd100, 7'd5}, $sformatf("lockcfg reads %h", value));
    end_case("lockcfg");

    $display("regs_tb: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
