// Reference outage detector clocked by the halved divider output.
module ref_watch #(
  parameter int LIMIT = 4              // div_half cycles without a clk_ctl edge
) (
  input  logic clk,                    // clk_ctl, stops with the reference
  input  logic rst_n,
  input  logic div_half,
  input  logic watch,                  // clk domain, low clears the flag
  output logic lost,                   // div_half domain
  output logic lost_sync               // lost in the clk domain
);

  // CLOCK EDGE TOGGLES
  // Both edges of clk_ctl are brought across. One toggle a period is seen
  // only every 4 to 6 div_half cycles at N = 16 to 18 and the fastest bands,
  // which four cycles cannot tell from an outage.
  logic rise_toggle, fall_toggle;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rise_toggle <= 1'b0;
    else        rise_toggle <= !rise_toggle;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) fall_toggle <= 1'b0;
    else        fall_toggle <= !fall_toggle;

  // RING DOMAIN
  logic [2:0] rise_sync, fall_sync;    // two flops and the previous value
  logic [1:0] watch_sync;
  logic [2:0] quiet;                   // cycles since the last edge seen
  logic       edge_seen;

  assign edge_seen = (rise_sync[1] != rise_sync[2]) || (fall_sync[1] != fall_sync[2]);

  always_ff @(posedge div_half or negedge rst_n) begin
    if (!rst_n) begin
      rise_sync  <= 3'b000;
      fall_sync  <= 3'b000;
      watch_sync <= 2'b00;
      quiet      <= 3'd0;
      lost       <= 1'b0;
    end else begin
      rise_sync  <= {rise_sync[1:0], rise_toggle};
      fall_sync  <= {fall_sync[1:0], fall_toggle};
      watch_sync <= {watch_sync[0], watch};

      if (!watch_sync[1]) begin
        quiet <= 3'd0;
        lost  <= 1'b0;
      end else if (edge_seen) begin
        quiet <= 3'd0;
      end else if (quiet != 3'(LIMIT)) begin
        quiet <= quiet + 1'b1;
        if (quiet == 3'(LIMIT - 1))
          lost <= 1'b1;
      end
    end
  end

  // BACK TO THE CLOCK DOMAIN
  logic lost_meta;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lost_meta <= 1'b0;
      lost_sync <= 1'b0;
    end else begin
      lost_meta <= lost;
      lost_sync <= lost_meta;
    end
  end

endmodule
