// Register block of the control logic.
module regs #(
  parameter int BIAS_SETTLE_CYCLES = 8,    // startcfg reset values, 1 to 255
  parameter int PULL_IN_CYCLES     = 16
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  // ctrl
  output logic        enable,
  output logic [4:0]  n_code,
  output logic        start,           // one cycle after a write of 1
  output logic        manual,
  output logic [1:0]  gear_override,
  output logic        short_window,
  output logic        dcdl_manual,
  output logic        free_run,
  // manual codes
  output logic [2:0]  manual_band,
  output logic [6:0]  manual_medium,
  output logic [5:0]  manual_fine,
  output logic [8:0]  manual_dcdl,     // {coarse, fine}
  output logic        fine_write,      // one cycle after a manual write of fine
  // lockcfg
  output logic [6:0]  lock_threshold,
  output logic [6:0]  loss_threshold,
  // startcfg
  output logic [7:0]  bias_cycles,
  output logic [7:0]  pull_in_cycles,
  // read-only fields
  input  logic        tracking,        // the tracker runs and owns the DCDL code
  input  logic        locked,
  input  logic        lock_lost,
  input  logic        cal_failed,
  input  logic        ref_lost,
  input  logic [3:0]  state,
  input  logic [1:0]  gear,
  input  logic [2:0]  band,
  input  logic [6:0]  medium_code,
  input  logic [5:0]  fine,
  input  logic [3:0]  coarse,
  input  logic [4:0]  dcdl_fine,
  input  logic [15:0] count
);

  // ADDRESSES
  localparam logic [3:0] ADDR_CTRL     = 4'h0;
  localparam logic [3:0] ADDR_STATUS   = 4'h1;
  localparam logic [3:0] ADDR_BAND     = 4'h2;
  localparam logic [3:0] ADDR_FINE     = 4'h3;
  localparam logic [3:0] ADDR_LOCKCFG  = 4'h4;
  localparam logic [3:0] ADDR_COUNT    = 4'h5;
  localparam logic [3:0] ADDR_STARTCFG = 4'h6;

  // Lock on a sum within 16 of 64 signs. Loss above 48, clear of the largest
  // sum of 36 that the 2 ms temperature ramp gives at F = 5 in the model.
  localparam logic [6:0] LOCK_DEFAULT = 7'd16;
  localparam logic [6:0] LOSS_DEFAULT = 7'd48;

  // The search starts from this code too
  localparam logic [8:0] DCDL_DEFAULT = 9'h110;

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable         <= 1'b0;
      n_code         <= 5'd16;
      start          <= 1'b0;
      manual         <= 1'b0;
      gear_override  <= 2'd0;
      short_window   <= 1'b0;
      dcdl_manual    <= 1'b0;
      free_run       <= 1'b0;
      manual_band    <= 3'd4;
      manual_medium  <= 7'd64;
      manual_fine    <= 6'd32;
      manual_dcdl    <= DCDL_DEFAULT;
      fine_write     <= 1'b0;
      lock_threshold <= LOCK_DEFAULT;
      loss_threshold <= LOSS_DEFAULT;
      bias_cycles    <= 8'(BIAS_SETTLE_CYCLES);
      pull_in_cycles <= 8'(PULL_IN_CYCLES);
    end else begin
      start      <= 1'b0;
      fine_write <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          ADDR_CTRL: begin
            enable        <= reg_wdata[0];
            n_code        <= reg_wdata[5:1];
            start         <= reg_wdata[6];
            manual        <= reg_wdata[7];
            gear_override <= reg_wdata[9:8];
            short_window  <= reg_wdata[10];
            dcdl_manual   <= reg_wdata[11];
            free_run      <= reg_wdata[12];
          end
          ADDR_BAND:
            if (manual) begin
              manual_band   <= reg_wdata[2:0];
              manual_medium <= reg_wdata[14:8];
            end
          // While the tracker runs, the write is a fine step and the DCDL part is dropped
          ADDR_FINE:
            if (manual) begin
              manual_fine <= reg_wdata[5:0];
              fine_write  <= 1'b1;
              if (!tracking)
                manual_dcdl <= reg_wdata[14:6];
            end
          ADDR_LOCKCFG: begin
            lock_threshold <= reg_wdata[6:0];
            loss_threshold <= reg_wdata[13:7];
          end
          ADDR_STARTCFG: begin
            bias_cycles    <= reg_wdata[7:0];
            pull_in_cycles <= reg_wdata[15:8];
          end
          default: ;
        endcase
      end
    end
  end

  // READS
  always_comb begin
    case (reg_addr)
      ADDR_CTRL:     reg_rdata = {3'd0, free_run, dcdl_manual, short_window, gear_override, manual,
                                  1'b0, n_code, enable};
      ADDR_STATUS:   reg_rdata = {6'd0, gear, state, ref_lost, cal_failed, lock_lost, locked};
      ADDR_BAND:     reg_rdata = {1'b0, medium_code, 5'd0, band};
      ADDR_FINE:     reg_rdata = {1'b0, coarse, dcdl_fine, fine};
      ADDR_LOCKCFG:  reg_rdata = {2'd0, loss_threshold, lock_threshold};
      ADDR_COUNT:    reg_rdata = count;
      ADDR_STARTCFG: reg_rdata = {pull_in_cycles, bias_cycles};
      default:       reg_rdata = 16'd0;
    endcase
  end

endmodule
