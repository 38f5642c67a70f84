// Tracker of the first closed loop, which its transistor bench still runs.
module first_tracker #(
  // T1 decisions ignored after each step of the medium gear. A medium step moves the ring by
  // about 17 ps of T1 - T0 and settles over some 10 ns (the tuning mirrors in bias), while the
  // next T1 comparison comes 4.4 ns after the step; with none ignored the medium gear steps once
  // past lock (loop bench, typical corner).
  parameter int SETTLE_DECISIONS = 1     // 0 to 3
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         enable,
  input  logic         t1_valid,
  input  logic         t1_early,        // 1 when T1 > T0, so the period must grow
  input  logic         hold_acquire,    // stay in the acquisition gears
  input  logic [6:0]   medium_preset,
  input  logic [5:0]   fine_preset,
  output logic [6:0]   medium_code,
  output logic [5:0]   fine_code,
  output logic [126:0] medium_therm,
  output logic [62:0]  fine_therm,
  output logic [1:0]   gear
);

  // GEARS
  localparam logic [1:0] GEAR_MEDIUM = 2'd0;
  localparam logic [1:0] GEAR_FINE   = 2'd1;   // F = 0
  localparam logic [1:0] GEAR_TRACK  = 2'd2;   // F = 5
  localparam logic [1:0] GEAR_CARRY  = 2'd3;   // F = 0 after a carry

  // Placeholder rule until the lock detector exists: the tracking gear is
  // entered after this many decisions in the fine gear.
  localparam logic [6:0] FINE_DECISIONS = 7'd64;

  localparam logic [4:0] FRACTION_MID = 5'd16;
  localparam logic [5:0] FINE_MID     = 6'd32;

  logic [6:0] medium_state;
  logic [5:0] fine_state;
  logic [4:0] fraction;
  logic [6:0] fine_count;
  logic       running;                  // presets loaded and enabled
  logic       last_up;
  logic       have_last;
  logic [1:0] settle_count;             // decisions still to be ignored

  logic [6:0] medium_next;
  logic [5:0] fine_next;
  logic [4:0] fraction_next;
  logic [6:0] count_next;
  logic [1:0] gear_next;
  logic       fine_move;                // one fine unit in the direction of up

  logic up;
  logic reversal;
  logic count_full;

  assign up         = t1_early;
  assign reversal   = have_last && (up != last_up);
  assign count_full = (fine_count == FINE_DECISIONS);

  // NEXT CODE
  always_comb begin
    medium_next   = medium_state;
    fine_next     = fine_state;
    fraction_next = fraction;
    count_next    = fine_count;
    gear_next     = gear;
    fine_move     = 1'b0;

    case (gear)
      GEAR_MEDIUM:
        if (reversal) begin
          gear_next = GEAR_FINE;
          fine_move = 1'b1;
        end else if (up && medium_state != 7'd127) begin
          medium_next = medium_state + 1'b1;
        end else if (!up && medium_state != 7'd0) begin
          medium_next = medium_state - 1'b1;
        end

      GEAR_FINE: begin
        fine_move = 1'b1;
        if (!count_full)
          count_next = fine_count + 1'b1;
        if (count_next == FINE_DECISIONS && !hold_acquire) begin
          gear_next     = GEAR_TRACK;
          fraction_next = FRACTION_MID;
        end
      end

      GEAR_TRACK:
        if (hold_acquire) begin
          gear_next = GEAR_FINE;
          fine_move = 1'b1;
        end else if (up) begin
          fraction_next = fraction + 1'b1;
          fine_move     = (fraction == 5'd31);
        end else begin
          fraction_next = fraction - 1'b1;
          fine_move     = (fraction == 5'd0);
        end

      GEAR_CARRY: begin
        fine_move = 1'b1;
        if (reversal) begin
          gear_next     = (count_full && !hold_acquire) ? GEAR_TRACK : GEAR_FINE;
          fraction_next = FRACTION_MID;
        end
      end
    endcase

    // Fine step, carry into medium at either end of the fine DAC
    if (fine_move) begin
      if (up && fine_state == 6'd63) begin
        if (medium_state != 7'd127) begin
          medium_next   = medium_state + 1'b1;
          fine_next     = FINE_MID;
          fraction_next = FRACTION_MID;
          gear_next     = GEAR_CARRY;
        end else begin
          fraction_next = fraction;
        end
      end else if (!up && fine_state == 6'd0) begin
        if (medium_state != 7'd0) begin
          medium_next   = medium_state - 1'b1;
          fine_next     = FINE_MID;
          fraction_next = FRACTION_MID;
          gear_next     = GEAR_CARRY;
        end else begin
          fraction_next = fraction;
        end
      end else if (up) begin
        fine_next = fine_state + 1'b1;
      end else begin
        fine_next = fine_state - 1'b1;
      end
    end
  end

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running      <= 1'b0;
      medium_state <= 7'd0;
      fine_state   <= 6'd0;
      fraction     <= FRACTION_MID;
      fine_count   <= 7'd0;
      gear         <= GEAR_MEDIUM;
      last_up      <= 1'b0;
      have_last    <= 1'b0;
      settle_count <= 2'd0;
    end else if (!enable || !running) begin
      running      <= enable;
      medium_state <= medium_preset;
      fine_state   <= fine_preset;
      fraction     <= FRACTION_MID;
      fine_count   <= 7'd0;
      gear         <= GEAR_MEDIUM;
      have_last    <= 1'b0;
      settle_count <= 2'd0;
    end else if (t1_valid && settle_count != 2'd0) begin
      settle_count <= settle_count - 1'b1;
    end else if (t1_valid) begin
      medium_state <= medium_next;
      fine_state   <= fine_next;
      fraction     <= fraction_next;
      fine_count   <= count_next;
      gear         <= gear_next;
      last_up      <= up;
      have_last    <= 1'b1;
      if (gear == GEAR_MEDIUM && medium_next != medium_state)
        settle_count <= 2'(SETTLE_DECISIONS);
    end
  end

  // The presets drive the DACs until the tracker runs, so the ring starts
  // from them even while reset is asserted.
  assign medium_code = running ? medium_state : medium_preset;
  assign fine_code   = running ? fine_state : fine_preset;

  // DAC DECODERS
  therm #(.WIDTH(7)) medium_decoder (.code(medium_code), .units(medium_therm));
  therm #(.WIDTH(6)) fine_decoder   (.code(fine_code),   .units(fine_therm));

endmodule
