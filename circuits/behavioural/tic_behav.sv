// Event model of the DCDL, its matched fixed path and the bang-bang detector with its hold flop.
`timescale 1ps/1fs

module tic_behav #(
  parameter real FIXED_PS = 150.0,      // delay of the fixed path and of the line at code 0
  parameter real COARSE_STEP_PS = 40.0,
  parameter real FINE_STEP_PS = 3.0,
  parameter real OFFSET_PS = 4.0        // detector and path offset, cancelled by block sharing
) (
  input  logic        e1,
  input  logic        e2,
  input  logic [3:0]  coarse,
  input  logic [30:0] fine_therm,
  input  logic        ref_clk,
  input  logic        clk_ctl,
  output logic        early
);

  real line_ps;
  int unsigned fine_count;
  logic a, b;
  logic decision;

  always @* begin
    fine_count = $countones(fine_therm);
    line_ps = FIXED_PS + COARSE_STEP_PS * real'(coarse) + FINE_STEP_PS * real'(fine_count);
  end

  initial begin
    a = 1'b0;
    b = 1'b0;
    decision = 1'b0;
    early = 1'b0;
  end

  // DELAY LINES
  always @(e1) a <= #(line_ps) e1;
  always @(e2) b <= #(FIXED_PS + OFFSET_PS) e2;

  // DETECTOR
  // early when a rises while b is still low
  always @(posedge a) decision <= ~b;

  // HOLD FLOP
  logic hold;
  assign hold = ~(ref_clk | clk_ctl);
  always @(posedge hold) early <= #(100.0) decision;

endmodule
