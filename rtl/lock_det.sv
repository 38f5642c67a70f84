// Lock and loss of lock from the sign history of the T1 comparisons.
module lock_det (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,            // history emptied, lock flag cleared
  input  logic       t1_valid,
  input  logic       t1_early,
  input  logic [6:0] lock_threshold,   // largest |sum| that gives lock
  input  logic [6:0] loss_threshold,   // |sum| above this loses lock
  input  logic       short_window,     // judge lock before the window is full
  input  logic [6:0] medium_code,
  input  logic [5:0] fine_code,
  input  logic       m,                // program count M = 3 + m
  input  logic [15:0] count,           // frequency count of a long window
  input  logic       count_done,
  output logic       count_start,
  output logic       locked,
  output logic       lock_loss,        // one cycle when lock is lost
  output logic       capture_failed    // the ring slips against the reference while unlocked
);

  localparam int WINDOW = 64;

  logic [WINDOW-1:0] history;          // bit 0 is the newest sign
  logic [6:0]        filled;           // decisions in the window, 0 to 64
  logic [6:0]        ups;

  logic [7:0] sign_sum;                // ups less downs
  logic       full;
  logic [6:0] magnitude;
  logic       both_signs;
  logic       at_end;
  logic       lock_ok;
  logic       loss_seen;

  // SIGN SUM
  assign full       = (filled == 7'(WINDOW));
  assign sign_sum   = {ups, 1'b0} - {1'b0, filled};
  assign magnitude  = sign_sum[7] ? 7'(-sign_sum) : sign_sum[6:0];
  assign both_signs = (ups != 7'd0) && (ups != filled);

  // Medium and fine at the same end is a loss; a fine end alone is a carry.
  assign at_end = (medium_code == 7'd127 && fine_code == 6'd63) ||
                  (medium_code == 7'd0 && fine_code == 6'd0);

  // CAPTURE CHECK
  // Out of the capture range the reference edge misses the select pulse, the ring slips
  // a cycle now and then, and the comparator's sign follows the beat. Its signs can then
  // balance like a dither, so lock also needs a long frequency window with exactly N ring
  // edges a reference cycle (W M halved edges, one count of sampling error).
  logic [15:0] target;
  logic [15:0] count_error;
  logic        counting;
  logic        count_ok;                // last window since clear was on target
  logic        count_bad;               // one cycle, a window ended off target
  logic        bad_before;              // the window before was off target too

  assign target      = m ? 16'd512 : 16'd384;
  assign count_error = count > target ? count - target : target - count;
  assign count_bad   = counting && count_done && count_error > 16'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      counting       <= 1'b0;
      count_start    <= 1'b0;
      count_ok       <= 1'b0;
      bad_before     <= 1'b0;
      capture_failed <= 1'b0;
    end else begin
      count_start    <= 1'b0;
      capture_failed <= 1'b0;
      if (clear) begin
        counting   <= 1'b0;
        count_ok   <= 1'b0;
        bad_before <= 1'b0;
      end else if (!counting) begin
        counting    <= 1'b1;
        count_start <= 1'b1;
      end else if (count_done) begin
        counting   <= 1'b0;
        count_ok   <= !count_bad;
        bad_before <= count_bad;
        capture_failed <= count_bad && bad_before && !locked;
      end
    end
  end

  // The short window is an override that judges lock on the signs alone.
  assign lock_ok   = (full || short_window) && both_signs && magnitude <= lock_threshold && !at_end
                     && (count_ok || short_window);
  assign loss_seen = magnitude > loss_threshold || at_end || count_bad;

  // HISTORY
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      filled  <= 7'd0;
      ups     <= 7'd0;
    end else if (clear) begin
      history <= '0;
      filled  <= 7'd0;
      ups     <= 7'd0;
    end else if (t1_valid) begin
      history <= {history[WINDOW-2:0], t1_early};
      if (!full)
        filled <= filled + 1'b1;
      ups <= ups + {6'd0, t1_early} - {6'd0, full && history[WINDOW-1]};
    end
  end

  // LOCK FLAG
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      locked    <= 1'b0;
      lock_loss <= 1'b0;
    end else begin
      lock_loss <= 1'b0;
      if (clear) begin
        locked <= 1'b0;
      end else if (locked && loss_seen) begin
        locked    <= 1'b0;
        lock_loss <= 1'b1;
      end else if (lock_ok) begin
        locked <= 1'b1;
      end
    end
  end

endmodule
