// Start-up sequencer of the loop, from bias enable to tracking.
module sequencer #(
  parameter int ALIGN_CYCLES  = 4,         // load held high before its retimed release
  parameter int CHECK_RETRIES = 3          // medium searches repeated after an outage
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       start,
  input  logic       manual,
  input  logic [4:0] n_code,
  input  logic [7:0] bias_cycles,      // 0 counts as 1
  input  logic [7:0] pull_in_cycles,   // injection before the DCDL search, 0 counts as 1
  input  logic       free_run,         // injection held off
  output logic       manual_run,       // manual codes in use
  output logic [3:0] state,
  output logic       en,
  output logic       load,
  output logic       inject,
  output logic       m,
  output logic [2:0] s,
  // search
  output logic       start_band,
  output logic       start_medium,
  output logic       full_medium,
  output logic       search_stop,
  input  logic       search_medium_phase,
  input  logic       search_done,
  input  logic       search_failed,
  input  logic       search_close,
  // DCDL and tracking
  output logic       tic_clear,
  output logic       tic_start,
  input  logic       tic_done,
  output logic       track_enable,
  input  logic [1:0] gear,
  input  logic       lock_loss,
  input  logic       capture_failed,   // out of the capture range while unlocked
  input  logic       stuck,            // unlocked and pushed past both DAC ends
  // reference watch
  output logic       watch,
  input  logic       ref_lost_now,
  // sticky status
  output logic       cal_failed,
  output logic       lock_lost,
  output logic       ref_lost
);

  // STATES
  localparam logic [3:0] IDLE     = 4'd0;
  localparam logic [3:0] BIAS     = 4'd1;
  localparam logic [3:0] BAND     = 4'd2;
  localparam logic [3:0] MEDIUM   = 4'd3;
  localparam logic [3:0] ALIGN    = 4'd4;
  localparam logic [3:0] PULL_IN  = 4'd5;
  localparam logic [3:0] DCDL     = 4'd6;
  localparam logic [3:0] ACQUIRE  = 4'd7;
  localparam logic [3:0] TRACK    = 4'd8;
  localparam logic [3:0] FAILED   = 4'd9;
  localparam logic [3:0] REF_LOST = 4'd10;

  localparam logic [1:0] GEAR_TRACK = 2'd2;

  logic [7:0] timer;
  logic       bank_found;              // bank frozen for a restart after an outage
  logic [1:0] retries;
  logic       n_valid;

  assign n_valid = n_code >= 5'd14 && n_code <= 5'd18;

  function automatic logic [7:0] last_cycle(input logic [7:0] cycles);
    return cycles == 8'd0 ? 8'd0 : cycles - 1'b1;
  endfunction

  // OUTPUTS OF THE STATE
  assign track_enable = state == ACQUIRE || state == TRACK;
  assign tic_start    = state == DCDL || track_enable;
  assign tic_clear    = !tic_start;
  assign search_stop  = state == IDLE || state == FAILED || state == REF_LOST;

  // The analog controls and the watch flag, which crosses into the div_half
  // domain, come from flops so that no decoding glitch reaches them.
  // The watch starts after bias settle. While the tails come up the ring runs
  // at a small swing and the prescaler can give div_half a burst of short
  // cycles with no clk_ctl edge among them, which reads as an outage.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en     <= 1'b0;
      load   <= 1'b1;
      inject <= 1'b0;
      watch  <= 1'b0;
    end else begin
      en     <= state != IDLE && state != FAILED;
      load   <= state == IDLE || state == BIAS || state == ALIGN || state == FAILED;
      inject <= !free_run && (state == PULL_IN || state == DCDL || track_enable);
      watch  <= state != IDLE && state != BIAS && state != FAILED && state != REF_LOST;
    end
  end

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      timer        <= 8'd0;
      manual_run   <= 1'b0;
      m            <= 1'b1;
      s            <= 3'd0;
      start_band   <= 1'b0;
      start_medium <= 1'b0;
      full_medium  <= 1'b0;
      bank_found   <= 1'b0;
      retries      <= 2'd0;
      cal_failed   <= 1'b0;
      lock_lost    <= 1'b0;
      ref_lost     <= 1'b0;
    end else begin
      start_band   <= 1'b0;
      start_medium <= 1'b0;
      if (timer != 8'd0)
        timer <= timer - 1'b1;
      if (lock_loss)
        lock_lost <= 1'b1;
      if (state == IDLE || state == FAILED || start)
        manual_run <= manual;

      if (!enable) begin
        state <= IDLE;
      end else if (start) begin
        cal_failed  <= 1'b0;
        lock_lost   <= 1'b0;
        ref_lost    <= 1'b0;
        bank_found  <= 1'b0;
        full_medium <= 1'b0;
        retries     <= 2'd0;
        if (n_valid) begin
          state <= BIAS;
          timer <= last_cycle(bias_cycles);
          m     <= n_code >= 5'd16;
          s     <= n_code >= 5'd16 ? 3'(n_code - 5'd16) : 3'(n_code - 5'd12);
        end else begin
          state      <= FAILED;
          cal_failed <= 1'b1;
        end
      end else if (ref_lost_now && state != IDLE && state != FAILED && state != REF_LOST) begin
        state     <= REF_LOST;
        lock_lost <= 1'b1;
        ref_lost  <= 1'b1;
      end else begin
        case (state)
          BIAS:
            if (timer == 8'd0) begin
              if (manual_run) begin
                state <= ALIGN;
                timer <= 8'(ALIGN_CYCLES - 1);
              end else begin
                state      <= BAND;
                start_band <= 1'b1;
              end
            end

          BAND:
            if (search_done && search_failed) begin
              state      <= FAILED;
              cal_failed <= 1'b1;
            end else if (search_medium_phase) begin
              state      <= MEDIUM;
              bank_found <= 1'b1;
            end

          // After an outage the count must show less than T/4 of error a
          // reference cycle before injection starts again.
          MEDIUM:
            if (search_done) begin
              if (full_medium && !search_close) begin
                if (retries == 2'(CHECK_RETRIES)) begin
                  state      <= FAILED;
                  cal_failed <= 1'b1;
                end else begin
                  retries      <= retries + 1'b1;
                  start_medium <= 1'b1;
                end
              end else begin
                state <= ALIGN;
                timer <= 8'(ALIGN_CYCLES - 1);
              end
            end

          ALIGN:
            if (timer == 8'd0) begin
              state <= PULL_IN;
              timer <= last_cycle(pull_in_cycles);
            end

          PULL_IN:
            if (timer == 8'd0)
              state <= DCDL;

          DCDL:
            if (tic_done)
              state <= ACQUIRE;

          // Out of reach before any lock is a failed calibration. Once lock has been
          // lost, the loop keeps trying and lock lost stays set.
          ACQUIRE, TRACK:
            if ((capture_failed || stuck) && !lock_lost) begin
              state      <= FAILED;
              cal_failed <= 1'b1;
            end else begin
              state <= gear == GEAR_TRACK ? TRACK : ACQUIRE;
            end

          REF_LOST:
            if (!ref_lost_now) begin
              retries <= 2'd0;
              if (manual_run) begin
                state <= ALIGN;
                timer <= 8'(ALIGN_CYCLES - 1);
              end else if (bank_found) begin
                state        <= MEDIUM;
                full_medium  <= 1'b1;
                start_medium <= 1'b1;
              end else begin
                state      <= BAND;
                start_band <= 1'b1;
              end
            end

          default: ;
        endcase
      end
    end
  end

endmodule
