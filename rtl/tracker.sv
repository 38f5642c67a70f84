// Medium and fine tail-current codes integrated from the T1 comparisons.
module tracker #(
  parameter int SETTLE_DECISIONS = 0     // T1 decisions ignored after a medium gear step, 0 to 3
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         enable,
  input  logic         t1_valid,
  input  logic         t1_early,        // 1 when T1 > T0, so the period must grow
  input  logic         hold_acquire,    // never enter the tracking gear
  input  logic         single_start,    // start in single fine steps instead of the medium gear
  input  logic         freeze,          // ignore every decision
  input  logic         locked,          // from the lock detector
  input  logic [6:0]   medium_preset,
  input  logic [5:0]   fine_preset,
  input  logic         fine_load,       // fine step to fine_load_code while running
  input  logic [5:0]   fine_load_code,
  output logic [6:0]   medium_code,
  output logic [5:0]   fine_code,
  output logic [126:0] medium_therm,
  output logic [62:0]  fine_therm,
  output logic [1:0]   gear,
  output logic         stuck            // one cycle, unlocked and pushed past both DAC ends
);

  // GEARS
  localparam logic [1:0] GEAR_MEDIUM  = 2'd0;
  localparam logic [1:0] GEAR_SINGLE  = 2'd1;   // F = 0
  localparam logic [1:0] GEAR_TRACK   = 2'd2;   // F = 5
  localparam logic [1:0] GEAR_ACQUIRE = 2'd3;   // halving fine steps

  localparam logic [4:0] FIRST_STEP   = 5'd16;
  localparam logic [4:0] FRACTION_MID = 5'd16;
  localparam logic [5:0] FINE_MID     = 6'd32;

  // Two decisions after a carry are always ignored. The DACs step the opposite ways by about
  // 1.3 ps of period each and settle at different rates (time constants up to 7.5 ns), so the
  // next two comparisons can see the period move the wrong way, and a false reversal there
  // ends the single steps too early.
  localparam logic [1:0] CARRY_SETTLE = SETTLE_DECISIONS > 2 ? 2'(SETTLE_DECISIONS) : 2'd2;

  // The comparator cannot tell where T1 - T0 lies within one DCDL step (2.2 to 5.7 fine units
  // over the corners, N and temperature), and that window jumps by a step whenever the stored
  // T0 code moves, so a carry or a jump can leave the code several units outside it. At F = 5
  // each unit then costs 32 one-sided decisions, and 57 like signs of 64 lose lock, so a run
  // of 16 like signs in the tracking gear falls back to single steps until the next reversal.
  // Well inside the window the signs alternate with the DCDL's dither.
  localparam logic [4:0] RUN_LENGTH = 5'd16;

  logic [6:0] medium_state;
  logic [5:0] fine_state;
  logic [4:0] fraction;
  logic [4:0] step;
  logic       walk;                     // single steps until the next reversal
  logic       running;                  // presets loaded and enabled
  logic       last_up;
  logic       have_last;
  logic [1:0] settle_count;             // decisions still to be ignored
  logic [4:0] run;                      // like signs in a row in the tracking gear

  logic [6:0] medium_next;
  logic [5:0] fine_next;
  logic [4:0] fraction_next;
  logic [4:0] step_next;
  logic       walk_next;
  logic [1:0] gear_next;
  logic       fine_move;
  logic       carry;
  logic       saturated;                // a carry asked for with medium at its end
  logic [4:0] move;                     // fine units to move in the direction of up
  logic [4:0] run_next;

  logic up;
  logic reversal;

  assign up       = t1_early;
  assign reversal = have_last && (up != last_up);
  assign run_next = (run != 5'd0 && up != last_up) ? 5'd1 : run + 1'b1;

  // NEXT CODE
  always_comb begin
    medium_next      = medium_state;
    fine_next        = fine_state;
    fraction_next    = fraction;
    step_next        = step;
    walk_next        = walk;
    gear_next        = gear;
    fine_move        = 1'b0;
    carry            = 1'b0;
    saturated        = 1'b0;
    move             = 5'd1;

    case (gear)
      // At either end of the medium DAC the fine DAC takes over as at a reversal, so a
      // balance in the outermost medium code is still reached.
      GEAR_MEDIUM:
        if (reversal || (up ? medium_state == 7'd127 : medium_state == 7'd0)) begin
          gear_next = GEAR_ACQUIRE;
          step_next = FIRST_STEP;
          move      = FIRST_STEP;
          fine_move = 1'b1;
        end else if (up && medium_state != 7'd127) begin
          medium_next = medium_state + 1'b1;
        end else if (!up && medium_state != 7'd0) begin
          medium_next = medium_state - 1'b1;
        end

      GEAR_ACQUIRE: begin
        if (reversal)
          step_next = step >> 1;
        move      = step_next;
        fine_move = 1'b1;
        if (step_next == 5'd1)
          gear_next = GEAR_SINGLE;
      end

      // The reversal that ends the single steps after a carry or a run takes no step.
      // Stepping back would leave the code one unit behind under a drift, and
      // the 16 decisions the fraction then needs pile up in the sign sum.
      GEAR_SINGLE: begin
        fine_move = !(walk && reversal);
        if (reversal)
          walk_next = 1'b0;
        if (!walk_next && locked && !hold_acquire) begin
          gear_next     = GEAR_TRACK;
          fraction_next = FRACTION_MID;
        end
      end

      GEAR_TRACK:
        if (!locked || hold_acquire) begin
          gear_next = GEAR_SINGLE;
          fine_move = 1'b1;
        end else if (run_next == RUN_LENGTH) begin
          gear_next = GEAR_SINGLE;
          walk_next = 1'b1;
          fine_move = 1'b1;
        end else if (up) begin
          fraction_next = fraction + 1'b1;
          fine_move     = (fraction == 5'd31);
        end else begin
          fraction_next = fraction - 1'b1;
          fine_move     = (fraction == 5'd0);
        end

      default: ;
    endcase

    // Fine step, carry into medium at either end of the fine DAC. After a
    // carry only single steps are taken until the next reversal, because a
    // halving step from there would overshoot balance by many units.
    // A halving step that would pass the end stops at the end first, so only
    // a decision taken at the end carries.
    if (fine_move) begin
      if (up ? {1'b0, fine_state} + {2'b00, move} > 7'd63 : {1'b0, move} > fine_state) begin
        if (gear == GEAR_ACQUIRE && fine_state != (up ? 6'd63 : 6'd0)) begin
          fine_next = up ? 6'd63 : 6'd0;
        end else if (up ? medium_state != 7'd127 : medium_state != 7'd0) begin
          carry            = 1'b1;
          medium_next      = up ? medium_state + 1'b1 : medium_state - 1'b1;
          fine_next        = FINE_MID;
          fraction_next    = FRACTION_MID;
          step_next        = 5'd1;
          walk_next        = 1'b1;
          gear_next        = GEAR_SINGLE;
        end else begin
          saturated     = 1'b1;
          fine_next     = up ? 6'd63 : 6'd0;
          fraction_next = fraction;
        end
      end else begin
        fine_next = up ? fine_state + {1'b0, move} : fine_state - {1'b0, move};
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
      step         <= FIRST_STEP;
      walk         <= 1'b0;
      gear         <= GEAR_MEDIUM;
      last_up      <= 1'b0;
      have_last    <= 1'b0;
      settle_count <= 2'd0;
      run          <= 5'd0;
      stuck        <= 1'b0;
    end else if (!enable || !running) begin
      running      <= enable;
      medium_state <= medium_preset;
      fine_state   <= fine_preset;
      fraction     <= FRACTION_MID;
      step         <= single_start ? 5'd1 : FIRST_STEP;
      walk         <= 1'b0;
      gear         <= single_start ? GEAR_SINGLE : GEAR_MEDIUM;
      last_up      <= 1'b0;
      have_last    <= 1'b0;
      settle_count <= 2'd0;
      run          <= 5'd0;
      stuck        <= 1'b0;
    end else if (fine_load) begin
      // Medium code, gear and fraction are kept, and a decision at this edge is dropped
      fine_state <= fine_load_code;
      stuck      <= 1'b0;
    end else if (t1_valid && !freeze) begin
      if (settle_count != 2'd0) begin
        settle_count <= settle_count - 1'b1;
        stuck        <= 1'b0;
      end else begin
        stuck        <= saturated && !locked;
        medium_state <= medium_next;
        fine_state   <= fine_next;
        fraction     <= fraction_next;
        step         <= step_next;
        walk         <= walk_next;
        gear         <= gear_next;
        last_up      <= up;
        have_last    <= 1'b1;
        run          <= (gear == GEAR_TRACK && gear_next == GEAR_TRACK) ? run_next : 5'd0;
        if (carry)
          settle_count <= CARRY_SETTLE;
        else if (medium_next != medium_state)
          settle_count <= 2'(SETTLE_DECISIONS);
      end
    end else begin
      stuck <= 1'b0;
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
