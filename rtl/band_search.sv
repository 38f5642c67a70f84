// Bank and medium code from frequency counts of the free ring.
module band_search #(
  parameter int CLOSE_COUNTS = 2       // largest check error, under T/4 a reference cycle at every N
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start_band,      // bank then medium search
  input  logic        start_medium,    // medium search alone, bank frozen
  input  logic        full_medium,     // all seven medium bits and a check window
  input  logic        stop,
  input  logic        m,               // M = 3 + m
  output logic [2:0]  band,
  output logic [6:0]  medium_code,
  output logic        medium_phase,
  output logic        done,            // one cycle at the end of a search
  output logic        failed,          // one cycle with done when no bank fits
  output logic        close,           // check window within CLOSE_COUNTS
  // frequency count
  output logic        count_start,
  output logic        long_window,
  input  logic [15:0] count,
  input  logic        count_done
);

  typedef enum logic [2:0] {IDLE, BANK, BANK_LAST, MEDIUM, CHECK} step_t;

  step_t       step;
  logic [2:0]  bit_index;
  logic        full;
  logic [2:0]  best_band;
  logic [15:0] best_error;

  // COUNT ERROR
  logic [15:0] target;
  logic        too_fast;               // count above target, the period must grow
  logic [15:0] error;
  logic [15:0] kept_error;             // best so far, this count included
  logic [2:0]  kept_band;

  assign target   = long_window ? (m ? 16'd512 : 16'd384) : (m ? 16'd256 : 16'd192);
  assign too_fast = count > target;
  assign error    = too_fast ? count - target : target - count;

  assign kept_error = error < best_error ? error : best_error;
  assign kept_band  = error < best_error ? band : best_band;

  assign medium_phase = step == MEDIUM || step == CHECK;

  // SEARCH
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step        <= IDLE;
      bit_index   <= 3'd0;
      full        <= 1'b0;
      band        <= 3'd0;
      medium_code <= 7'd64;
      best_band   <= 3'd0;
      best_error  <= 16'hffff;
      done        <= 1'b0;
      failed      <= 1'b0;
      close       <= 1'b0;
      count_start <= 1'b0;
      long_window <= 1'b1;
    end else begin
      done        <= 1'b0;
      failed      <= 1'b0;
      count_start <= 1'b0;

      if (stop) begin
        step <= IDLE;
      end else if (start_band) begin
        step        <= BANK;
        bit_index   <= 3'd2;
        full        <= full_medium;
        band        <= 3'b100;
        medium_code <= 7'd64;
        best_error  <= 16'hffff;
        close       <= 1'b0;
        long_window <= 1'b1;
        count_start <= 1'b1;
      end else if (start_medium) begin
        step        <= MEDIUM;
        bit_index   <= 3'd6;
        full        <= full_medium;
        medium_code <= 7'b1000000;
        close       <= 1'b0;
        long_window <= 1'b0;
        count_start <= 1'b1;
      end else if (count_done) begin
        case (step)
          // Successive approximation on the bank, then bank 0 if it is the
          // one bank left uncounted. Counts fall as the bank rises, so the
          // two banks either side of the target are both counted.
          BANK, BANK_LAST: begin
            best_error <= kept_error;
            best_band  <= kept_band;
            if (step == BANK && bit_index != 3'd0) begin
              band[bit_index[1:0]]        <= too_fast;
              band[bit_index[1:0] - 1'b1] <= 1'b1;
              bit_index                   <= bit_index - 1'b1;
              count_start                 <= 1'b1;
            end else if (step == BANK && !too_fast && band == 3'b001) begin
              band        <= 3'b000;
              step        <= BANK_LAST;
              count_start <= 1'b1;
            end else if (kept_error > (target >> 3) + (target >> 4)) begin
              // The medium DAC moves the period by about 24% each side of mid-code. A
              // bank more than 3/16 of the target away keeps too little of that for the
              // drift. At the slow corner and 125 C, N = 18 needs bank 0 at 17.5%.
              step   <= IDLE;
              done   <= 1'b1;
              failed <= 1'b1;
            end else begin
              band        <= kept_band;
              step        <= MEDIUM;
              bit_index   <= 3'd6;
              medium_code <= 7'b1000000;
              long_window <= 1'b0;
              count_start <= 1'b1;
            end
          end

          // Top five medium bits, or all seven with a check window after
          MEDIUM: begin
            medium_code[bit_index] <= too_fast;
            if (bit_index != (full ? 3'd0 : 3'd2)) begin
              medium_code[bit_index - 1'b1] <= 1'b1;
              bit_index                     <= bit_index - 1'b1;
              count_start                   <= 1'b1;
            end else if (full) begin
              step        <= CHECK;
              count_start <= 1'b1;
            end else begin
              medium_code[1:0] <= 2'b10;
              step        <= IDLE;
              done        <= 1'b1;
            end
          end

          CHECK: begin
            close <= error <= 16'(CLOSE_COUNTS);
            step  <= IDLE;
            done  <= 1'b1;
          end

          default: ;
        endcase
      end
    end
  end

endmodule
