// DCDL search and calibration for the time-interval comparator.
module tic_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,       // back to the reset state, synchronous
  input  logic        start,
  input  logic        early,       // held comparator decision, 1 when the interval is longer than the DCDL
  // The first loop's wrapper leaves these two open, so they default to the search
  input  logic        load = 1'b0, // take load_code instead of searching
  input  logic [8:0]  load_code = 9'd0,
  output logic [3:0]  coarse,
  output logic [4:0]  fine,
  output logic [30:0] fine_therm,
  output logic        arm_t1,
  output logic        t1_valid,
  output logic        t1_early,
  output logic        searching,
  output logic        done
);

  logic       start_q;
  logic [3:0] bit_index;          // code bit on trial, 8 is the coarse MSB

  logic [8:0] trial;              // code once the bit on trial is decided

  // SEARCH STEP
  always_comb begin
    trial = {coarse, fine};
    if (!early)
      trial[bit_index] = 1'b0;
    if (bit_index != 0)
      trial[bit_index - 1] = 1'b1;
  end

  // DECISION TIMING
  // The decision sampled at an edge was made under the arm_t1 and code set at
  // the previous edge, so arm_t1 as it stands tells what kind of cycle ended.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_q   <= 1'b0;
      bit_index <= 4'd8;
      coarse    <= 4'd0;
      fine      <= 5'd0;
      arm_t1    <= 1'b0;
      t1_valid  <= 1'b0;
      t1_early  <= 1'b0;
      searching <= 1'b0;
      done      <= 1'b0;
    end else if (clear) begin
      start_q   <= 1'b0;
      bit_index <= 4'd8;
      coarse    <= 4'd0;
      fine      <= 5'd0;
      arm_t1    <= 1'b0;
      t1_valid  <= 1'b0;
      t1_early  <= 1'b0;
      searching <= 1'b0;
      done      <= 1'b0;
    end else begin
      start_q  <= start;
      t1_valid <= 1'b0;

      if (start && !start_q && load) begin
        // A loaded code starts with a calibration cycle, where the search
        // hands over to a T1 cycle, so the first T1 decision comes two cycles later.
        {coarse, fine} <= load_code;
        bit_index      <= 4'd0;
        arm_t1         <= 1'b0;
        searching      <= 1'b0;
        done           <= 1'b1;
      end else if (start && !start_q) begin
        // The fine MSB is on from the start, so it sits at 16 through the
        // coarse search and is the first fine trial when that search ends.
        {coarse, fine} <= 9'b1000_10000;
        bit_index      <= 4'd8;
        arm_t1         <= 1'b0;
        searching      <= 1'b1;
        done           <= 1'b0;
      end else if (searching) begin
        {coarse, fine} <= trial;

        if (bit_index == 0) begin
          searching <= 1'b0;
          done      <= 1'b1;
          arm_t1    <= 1'b1;
        end else begin
          bit_index <= bit_index - 1'b1;
        end
      end else if (done) begin
        // Bang-bang calibration and T1 cycles in turn
        if (arm_t1) begin
          t1_valid <= 1'b1;
          t1_early <= early;
        end else if (early && fine != 5'd31) begin
          fine <= fine + 1'b1;
        end else if (!early && fine != 5'd0) begin
          fine <= fine - 1'b1;
        end
        arm_t1 <= !arm_t1;
      end
    end
  end

  therm #(.WIDTH(5)) fine_decoder (.code(fine), .units(fine_therm));

endmodule
