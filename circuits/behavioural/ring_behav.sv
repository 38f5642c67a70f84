// Event model of the four-stage ring with its reference multiplexer, for closing the loop before the transistors.
`timescale 1ps/1fs

module ring_behav #(
  parameter real PERIOD_MID_PS = 312.5,  // band period at medium 64, fine 32
  parameter real MEDIUM_STEP_PS = 0.62,  // period change for one medium code
  parameter real FINE_STEP_PS = 0.0207,  // 2.1 medium steps over 63 fine codes
  parameter real MUX_EXTRA_PS = 0.0      // mux delay above the stage delay
) (
  input  logic       ref_clk,
  input  logic       sel,
  input  logic [6:0] medium_code,
  input  logic [5:0] fine_code,
  output logic       n1,
  output logic       n2,
  output logic       n3,
  output logic       out
);

  real period_ps;
  real stage_ps;
  logic mux_in;

  always @* begin
    period_ps = PERIOD_MID_PS + MEDIUM_STEP_PS * (real'(medium_code) - 64.0)
              + FINE_STEP_PS * (real'(fine_code) - 32.0);
    stage_ps = period_ps / 8.0;
  end

  // Start from a settled state and release one edge.
  initial begin
    n1 = 1'b1;
    n2 = 1'b1;
    n3 = 1'b1;
    out = 1'b0;
    #(10.0) out = 1'b1;
  end

  // STAGES
  // Transport delays, so an edge forced by the mux keeps its own timing.
  always @(out) n1 <= #(stage_ps) ~out;
  always @(n1) n2 <= #(stage_ps) n1;
  always @(n2) n3 <= #(stage_ps) n2;

  // MULTIPLEXER
  assign mux_in = sel ? ref_clk : n3;
  always @(mux_in) out <= #(stage_ps + MUX_EXTRA_PS) mux_in;

endmodule
