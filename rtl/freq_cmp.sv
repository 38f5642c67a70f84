// Count of div_half rising edges over a window of logic cycles.
module freq_cmp #(
  parameter int BITS         = 11,     // holds the 900 edges of a long window at 700 MHz
  parameter int GUARD_CYCLES = 4       // wait after start so no edge of the old code is counted
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        div_half,
  input  logic        start,           // one cycle
  input  logic        long_window,     // 128 logic cycles when high, 64 when low
  output logic [15:0] count,
  output logic        done             // one cycle, count is new
);

  // RING DOMAIN
  // The count is split so that no carry runs through more than three bits in
  // one div_half cycle, which may be 1.4 ns at the fastest band. The carries
  // into the upper parts are decided a cycle ahead, and the top bits take an
  // increment worked out while they wait 64 edges for their next step.
  localparam int TOP = BITS - 6;

  logic [2:0]      low, middle;
  logic [TOP-1:0]  top, top_next;
  logic            step_middle, step_top;
  logic [BITS-1:0] ring_count;
  logic [BITS-1:0] ring_gray;

  assign ring_count = {top, middle, low};

  always_ff @(posedge div_half or negedge rst_n) begin
    if (!rst_n) begin
      low         <= 3'd0;
      middle      <= 3'd0;
      top         <= '0;
      top_next    <= TOP'(1);
      step_middle <= 1'b0;
      step_top    <= 1'b0;
      ring_gray   <= '0;
    end else begin
      low         <= low + 1'b1;
      step_middle <= low == 3'd6;
      step_top    <= low == 3'd6 && &middle;
      top_next    <= top + 1'b1;
      if (step_middle)
        middle <= middle + 1'b1;
      if (step_top)
        top <= top_next;
      ring_gray <= ring_count ^ (ring_count >> 1);
    end
  end

  // SYNCHRONISER
  logic [BITS-1:0] gray_meta, gray_sync;
  logic [BITS-1:0] sampled;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= ring_gray;
      gray_sync <= gray_meta;
    end
  end

  always_comb
    for (int k = 0; k < BITS; k++)
      sampled[k] = ^(gray_sync >> k);

  // WINDOW
  typedef enum logic [1:0] {IDLE, GUARD, COUNT} phase_t;

  phase_t          phase;
  logic [7:0]      timer;
  logic [BITS-1:0] first;
  logic [BITS-1:0] difference;

  assign difference = sampled - first;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      timer <= 8'd0;
      first <= '0;
      count <= 16'd0;
      done  <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        phase <= GUARD;
        timer <= 8'(GUARD_CYCLES - 1);
      end else if (phase != IDLE && timer != 8'd0) begin
        timer <= timer - 1'b1;
      end else if (phase == GUARD) begin
        phase <= COUNT;
        first <= sampled;
        timer <= long_window ? 8'd127 : 8'd63;
      end else if (phase == COUNT) begin
        phase <= IDLE;
        count <= 16'(difference);
        done  <= 1'b1;
      end
    end
  end

endmodule
