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
  output logic       locked,
  output logic       lock_loss         // one cycle when lock is lost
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

  assign lock_ok   = (full || short_window) && both_signs && magnitude <= lock_threshold && !at_end;
  assign loss_seen = magnitude > loss_threshold || at_end;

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
