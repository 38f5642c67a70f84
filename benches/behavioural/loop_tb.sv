// Closed loop with event models of ring, dividers and comparator around the real logic.
`timescale 1ps/1fs

module loop_tb;

  // REFERENCE AND LOGIC CLOCK
  logic ref_clk = 1'b0;
  logic clk_ctl = 1'b0;
  logic clk_logic;
  logic rst_n = 1'b0;
  always #2500 ref_clk = ~ref_clk;
  always @(posedge ref_clk) clk_ctl <= #300 ~clk_ctl;
  assign #400 clk_logic = clk_ctl;  // clock insertion and clock to output

  // LOGIC
  logic [29:0] word7, word6, word5, word4, word3, word2, word1, word0;
  logic [239:0] logic_out;
  logic early;
  assign logic_out = {word7, word6, word5, word4, word3, word2, word1, word0};
  loop_logic control(.in({rst_n, early, clk_logic}), .out7(word7), .out6(word6), .out5(word5),
                     .out4(word4), .out3(word3), .out2(word2), .out1(word1), .out0(word0));

  logic [6:0] medium_code;
  logic [5:0] fine_code;
  always @* begin
    medium_code = $countones(logic_out[126:0]);
    fine_code = $countones(logic_out[189:127]);
  end

  // BLOCKS
  logic sel, q, e1, e2, n1, n2, n3, out;
  ring_behav ring(.ref_clk, .sel, .medium_code, .fine_code, .n1, .n2, .n3, .out);
  divider_behav divider(.out, .n3, .load(logic_out[227]), .m(logic_out[231]), .s(logic_out[234:232]),
                        .arm_t1(logic_out[225]), .inject(logic_out[226]), .q, .sel, .e1, .e2);
  tic_behav comparator(.e1, .e2, .coarse(logic_out[193:190]), .fine_therm(logic_out[224:194]),
                       .ref_clk, .clk_ctl, .early);

  // T1 - T0 OF EVERY COMPARED REFERENCE CYCLE
  // The injected edge is the first output edge within a quarter period after a reference edge.
  real last_edge, ref_edge, free_sum, worst;
  int edges, compared, failures;
  logic was_high;
  real errors[$];

  always @(posedge ref_clk) begin
    ref_edge = $realtime;
    was_high = clk_ctl;
  end

  always @(posedge out) begin
    real interval;
    interval = $realtime - last_edge;
    last_edge = $realtime;
    if (rst_n && $realtime - ref_edge < 78.0 && edges > 1) begin
      real error;
      error = interval - free_sum / (edges - 1);
      if (was_high) begin
        compared++;
        errors.push_back(error);
        $display("%8.1f ns  periods %0d  T1-T0 %7.2f ps  medium %0d  fine %0d", $realtime / 1000.0,
                 edges, error, medium_code, fine_code);
      end
      edges = 0;
      free_sum = 0.0;
    end else begin
      free_sum += interval;
    end
    edges++;
  end

  initial begin
    #12000 rst_n = 1'b1;
    #600000;
    worst = 0.0;
    if (errors.size() < 16) begin
      $display("locked = 0");
      $fatal(1, "loop_tb: only %0d compared cycles", errors.size());
    end
    for (int index = errors.size() - 16; index < errors.size(); index++)
      if (errors[index] > worst || -errors[index] > worst) worst = errors[index] < 0 ? -errors[index] : errors[index];
    $display("t1t0_ps = %0.2f", worst);
    $display("locked = %0d", worst <= 8.0);
    $finish;
  end

endmodule
