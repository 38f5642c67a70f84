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

  // A coarse step spans 11 to 12 fine units at every corner and temperature, so a carry out
  // of either end of the fine code lands the line within a unit of the next code.
  localparam int COARSE_IN_FINE = 11;
  localparam logic [4:0] FINE_AFTER_UP   = 5'(32 - COARSE_IN_FINE);   // one unit above fine 31
  localparam logic [4:0] FINE_AFTER_DOWN = 5'(COARSE_IN_FINE - 1);    // one unit below fine 0

  logic       start_q;
  logic [3:0] bit_index;          // code bit on trial, 8 is the coarse MSB
  logic       settling;           // calibrations only, after a carry, until two decisions disagree
  logic       settle_seen;        // a calibration decided since the carry
  logic       last_early;         // previous calibration decision

  logic [8:0] trial;              // code once the bit on trial is decided
  logic       carry_up;
  logic       carry_down;
  logic       at_end;             // the code cannot move the way the decision asks
  logic       settled;

  // FINE CARRY
  // The stored code must follow the line's own drift over temperature, up to 18 fine units
  // from -40 to 125 C, which the fine code alone cannot hold from every start. At either end
  // it carries into the coarse code. The carry leaves a mismatch of up to a unit between the
  // coarse and fine steps, so calibrations then run back to back, and no T1 decision is made
  // against the unsettled code, until two decisions after the carry disagree.
  assign carry_up   = early && fine == 5'd31 && coarse != 4'd15;
  assign carry_down = !early && fine == 5'd0 && coarse != 4'd0;
  assign at_end     = early ? {coarse, fine} == 9'h1ff : {coarse, fine} == 9'h000;
  assign settled    = !settling || (settle_seen && early != last_early) || at_end;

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
      start_q     <= 1'b0;
      bit_index   <= 4'd8;
      coarse      <= 4'd0;
      fine        <= 5'd0;
      arm_t1      <= 1'b0;
      t1_valid    <= 1'b0;
      t1_early    <= 1'b0;
      searching   <= 1'b0;
      done        <= 1'b0;
      settling    <= 1'b0;
      settle_seen <= 1'b0;
      last_early  <= 1'b0;
    end else if (clear) begin
      start_q     <= 1'b0;
      bit_index   <= 4'd8;
      coarse      <= 4'd0;
      fine        <= 5'd0;
      arm_t1      <= 1'b0;
      t1_valid    <= 1'b0;
      t1_early    <= 1'b0;
      searching   <= 1'b0;
      done        <= 1'b0;
      settling    <= 1'b0;
      settle_seen <= 1'b0;
      last_early  <= 1'b0;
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
        settling       <= 1'b0;
      end else if (start && !start_q) begin
        // The fine MSB is on from the start, so it sits at 16 through the
        // coarse search and is the first fine trial when that search ends.
        {coarse, fine} <= 9'b1000_10000;
        bit_index      <= 4'd8;
        arm_t1         <= 1'b0;
        searching      <= 1'b1;
        done           <= 1'b0;
        settling       <= 1'b0;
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
          arm_t1   <= 1'b0;
        end else begin
          if (carry_up) begin
            coarse <= coarse + 1'b1;
            fine   <= FINE_AFTER_UP;
          end else if (carry_down) begin
            coarse <= coarse - 1'b1;
            fine   <= FINE_AFTER_DOWN;
          end else if (early && fine != 5'd31) begin
            fine <= fine + 1'b1;
          end else if (!early && fine != 5'd0) begin
            fine <= fine - 1'b1;
          end
          settling    <= carry_up || carry_down || !settled;
          settle_seen <= settling && !(carry_up || carry_down);
          last_early  <= early;
          arm_t1      <= !(carry_up || carry_down || !settled);
        end
      end
    end
  end

  therm #(.WIDTH(5)) fine_decoder (.code(fine), .units(fine_therm));

endmodule
