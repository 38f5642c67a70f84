// Event model of the 4/5 prescaler, program and swallow counters and edge selector.
`timescale 1ps/1fs

module divider_behav #(
  parameter real PRESC_DELAY_PS = 60.0,   // clock to q of the prescaler
  parameter real CMOS_PATH_PS = 250.0,    // cml2cmos, TSPC counter and cmos2cml
  parameter real FLOP_DELAY_PS = 35.0,    // CML flop clock to q
  parameter real SEL_PATH_PS = 45.0       // select flop to mux input, past the flop delay
) (
  input  logic       out,       // ring output, e(k) on rising edges
  input  logic       n3,        // mux ring input
  input  logic       load,
  input  logic       m,
  input  logic [2:0] s,
  input  logic       arm_t1,
  input  logic       inject,
  output logic       q,
  output logic       sel,
  output logic       e1,
  output logic       e2
);

  // PRESCALER
  int unsigned phase_count;
  logic mode;
  int unsigned modulus;
  initial begin
    phase_count = 0;
    q = 1'b0;
  end
  always @(posedge out) begin
    modulus = mode ? 5 : 4;
    phase_count = phase_count + 1;
    if (phase_count >= modulus) begin
      phase_count = 0;
      q <= #(PRESC_DELAY_PS) 1'b1;
    end else if (phase_count == 2) begin
      q <= #(PRESC_DELAY_PS) 1'b0;
    end
  end

  // COUNTERS
  int unsigned cycle;   // prescaler cycle of the reference cycle, 1..M
  logic last;
  logic last_five;
  int unsigned m_value;
  initial begin
    cycle = 1;
    last = 1'b0;
    mode = 1'b0;
  end
  always_comb begin
    m_value = m ? 4 : 3;
    last_five = (s == m_value);
  end
  // Held in cycle 1, so the first prescaler edge after load falls opens cycle 2. The
  // release comes from the logic almost a nanosecond after a reference edge, and one
  // prescaler cycle less puts the first select pulse near the next reference edge.
  always @(posedge q) begin
    if (load) begin
      cycle = 1;
    end else begin
      cycle = (cycle >= m_value) ? 1 : cycle + 1;
    end
    last <= #(CMOS_PATH_PS) (cycle == m_value - 1);
    mode <= #(CMOS_PATH_PS) (cycle <= s);
  end

  // EDGE SELECTOR
  // final_cycle opens on the prescaler edge, the chain counts ring periods on out.
  logic final_cycle;
  logic [6:1] chain;
  logic five;
  initial begin
    final_cycle = 1'b0;
    chain = '0;
  end
  always @(posedge q) begin
    final_cycle <= #(FLOP_DELAY_PS) last;
    five <= #(FLOP_DELAY_PS) last_five;
  end
  always @(posedge out) chain <= #(FLOP_DELAY_PS) {chain[5:1], final_cycle};

  // chain[k] rises at e(N-4+k), or e(N-5+k) when five
  logic rise_nm1, rise_n, rise_np1;
  always @* begin
    rise_nm1 = five ? chain[4] : chain[3];
    rise_n = five ? chain[5] : chain[4];
    rise_np1 = five ? chain[6] : chain[5];
  end

  // Select pulse from two flops on n3 falling (e+3td) and n3 rising (e+7td).
  // Both sample the level that rises at e(N-1): a one-period token would end at e(N),
  // which an early injected edge pulls ahead of the second flop's clock.
  logic sel_a, sel_b;
  initial begin
    sel_a = 1'b0;
    sel_b = 1'b0;
  end
  always @(negedge n3) sel_a <= #(FLOP_DELAY_PS) rise_nm1;
  always @(posedge n3) sel_b <= #(FLOP_DELAY_PS) rise_nm1;
  always @(sel_a or sel_b or inject) sel <= #(SEL_PATH_PS) sel_a & ~sel_b & inject;

  // Interval edges
  always_comb begin
    e1 = arm_t1 ? rise_nm1 : rise_n;
    e2 = arm_t1 ? rise_n : rise_np1;
  end

endmodule
