`timescale 1ns/1ps
// Reset test of rinft_ctrl: output bits left unknown after reset with both clocks running.
module reset_tb;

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

  localparam int WIDTH = 253;

  wire [WIDTH-1:0] outputs = {reg_rdata, en, band, medium_therm, fine_therm, coarse, dcdl_fine_therm,
                              arm_t1, inject, load, m, s, locked};

  // Reference halved and the ring's div_half near 3.2 GHz at N = 16
  always #5 clk_ctl = !clk_ctl;
  always #1.25 div_half = !div_half;

  // Bits that were x or z at any sample
  bit [WIDTH-1:0] unknown;

  task automatic mark_unknown(input logic [WIDTH-1:0] value);
    for (int k = 0; k < WIDTH; k++)
      if (value[k] === 1'bx || value[k] === 1'bz)
        unknown[k] = 1'b1;
  endtask

  function automatic int marked();
    int total = 0;
    for (int k = 0; k < WIDTH; k++)
      total += unknown[k];
    return total;
  endfunction

  initial begin
    logic [WIDTH-1:0] probe;

    // Known answer of the count: three x and two z bits
    probe = '0;
    probe[0] = 1'bx;
    probe[100] = 1'bx;
    probe[WIDTH-1] = 1'bx;
    probe[7] = 1'bz;
    probe[200] = 1'bz;
    unknown = '0;
    mark_unknown(probe);
    if (marked() != 5)
      $fatal(1, "reset_tb: the unknown-bit count reads %0d for a known 5", marked());

    // Reset held over eight logic cycles with both clocks running, then released
    rst_n = 1'b0;
    repeat (8) @(negedge clk_ctl);
    rst_n = 1'b1;

    // Sample every register address over a few cycles
    unknown = '0;
    repeat (4) begin
      for (int address = 0; address < 16; address++) begin
        @(negedge clk_ctl);
        reg_addr = 4'(address);
        #1 mark_unknown(outputs);
      end
    end

    $display("unknown_outputs = %0d", marked());
    $finish;
  end

endmodule
