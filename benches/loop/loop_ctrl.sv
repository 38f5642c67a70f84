`timescale 1ps/1ps
// Bench-side wrapper of rinft_ctrl for the closed transistor loop, with a register writer and run monitor.
module loop_ctrl #(
  parameter int REPORT_PS = 50000      // progress line interval
) (
  input  logic [3:0]  in,              // {rst_n, early, div_half, clk_ctl}
  output logic [5:0]  out8,
  output logic [29:0] out7, out6, out5, out4, out3, out2, out1, out0
);

  // OUTPUT MAP
  // The Icarus shim of d_cosim passes at most 32 bits a port, so the outputs
  // go out in 30-bit words, listed MSB first after in[3] to in[0].
  //
  //   bits      signal
  //   0-126     medium_therm[126:0]
  //   127-189   fine_therm[62:0]
  //   190-193   coarse[3:0]
  //   194-224   dcdl_fine_therm[30:0]
  //   225       arm_t1
  //   226       inject
  //   227       load
  //   228-230   band[2:0]
  //   231       m
  //   232-234   s[2:0]
  //   235       en
  //   236       locked
  //   237-238   tracker gear (status[9:8])
  //   239-242   sequencer state (status[7:4])
  //   243       dither: the fine code has reversed at single steps
  //   244       finish: the dither has lasted its cycles, or finish_cycle came
  //   245       abort: the run cannot lock, see the log line

  logic clk_ctl, div_half, early, rst_n;
  assign {rst_n, early, div_half, clk_ctl} = in;

  logic [3:0]   reg_addr;
  logic [15:0]  reg_wdata, reg_rdata;
  logic         reg_we;
  logic         en, arm_t1, inject, load, m, locked;
  logic [2:0]   band, s;
  logic [126:0] medium_therm;
  logic [62:0]  fine_therm;
  logic [3:0]   coarse;
  logic [30:0]  dcdl_fine_therm;

  rinft_ctrl ctrl (
    .clk_ctl         (clk_ctl),
    .rst_n           (rst_n),
    .div_half        (div_half),
    .early           (early),
    .reg_addr        (reg_addr),
    .reg_wdata       (reg_wdata),
    .reg_we          (reg_we),
    .reg_rdata       (reg_rdata),
    .en              (en),
    .band            (band),
    .medium_therm    (medium_therm),
    .fine_therm      (fine_therm),
    .coarse          (coarse),
    .dcdl_fine_therm (dcdl_fine_therm),
    .arm_t1          (arm_t1),
    .inject          (inject),
    .load            (load),
    .m               (m),
    .s               (s),
    .locked          (locked)
  );

  // REGISTER WRITES
  // Each line of writes.txt in the working folder is one write: the logic
  // cycle after reset (decimal), the address and the data (hex). Between
  // writes the port reads status, which the monitor below decodes.
  localparam int MAX_WRITES = 16;

  int          write_cycle [MAX_WRITES];
  logic [3:0]  write_addr  [MAX_WRITES];
  logic [15:0] write_data  [MAX_WRITES];
  int          writes;

  initial begin
    int          file, fields, cycle;
    logic [31:0] addr, data;

    writes = 0;
    file = $fopen("writes.txt", "r");
    if (file == 0)
      $fatal(1, "loop_ctrl: cannot open writes.txt in the working folder");
    forever begin
      fields = $fscanf(file, "%d %h %h", cycle, addr, data);
      if (fields <= 0)
        break;
      if (fields != 3)
        $fatal(1, "loop_ctrl: writes.txt line %0d is not 'cycle address data'", writes + 1);
      if (writes == MAX_WRITES)
        $fatal(1, "loop_ctrl: writes.txt holds more than %0d writes", MAX_WRITES);
      if (addr > 32'hf || data > 32'hffff || cycle < 0 ||
          (writes > 0 && cycle <= write_cycle[writes - 1]))
        $fatal(1, "loop_ctrl: writes.txt line %0d is out of range or out of order", writes + 1);
      write_cycle[writes] = cycle;
      write_addr[writes]  = addr[3:0];
      write_data[writes]  = data[15:0];
      writes++;
    end
    $fclose(file);
    if (writes == 0)
      $fatal(1, "loop_ctrl: writes.txt holds no write");
  end

  // MONITOR SETTINGS
  // monitor.txt holds "key value" lines: dither_cycles (logic cycles kept after the first
  // reversal at single steps), cycle_limit (logic cycles after reset by which the dither must
  // start), medium_walk (medium codes from the start that mean the loop runs away) and
  // finish_cycle (0, or the logic cycle at which the run ends whatever the codes do).
  int dither_cycles_kept, cycle_limit, medium_walk, finish_cycle;

  initial begin
    int    file, fields, value, seen;
    string key;

    seen = 0;
    file = $fopen("monitor.txt", "r");
    if (file == 0)
      $fatal(1, "loop_ctrl: cannot open monitor.txt in the working folder");
    forever begin
      fields = $fscanf(file, "%s %d\n", key, value);
      if (fields <= 0)
        break;
      if (fields != 2 || value < 0)
        $fatal(1, "loop_ctrl: monitor.txt has a line that is not 'key value'");
      if (key == "dither_cycles") begin
        dither_cycles_kept = value;
        seen |= 1;
      end else if (key == "cycle_limit") begin
        cycle_limit = value;
        seen |= 2;
      end else if (key == "medium_walk") begin
        medium_walk = value;
        seen |= 4;
      end else if (key == "finish_cycle") begin
        finish_cycle = value;
        seen |= 8;
      end else begin
        $fatal(1, "loop_ctrl: monitor.txt key %s is unknown", key);
      end
    end
    $fclose(file);
    if (seen != 15)
      $fatal(1, "loop_ctrl: monitor.txt must give dither_cycles, cycle_limit, medium_walk and finish_cycle");
  end

  int cycle;                           // logic cycles since reset
  int next_write;

  always @(posedge clk_ctl or negedge rst_n) begin
    if (!rst_n) begin
      cycle      <= 0;
      next_write <= 0;
      reg_we     <= 1'b0;
      reg_addr   <= 4'h1;
      reg_wdata  <= 16'h0;
    end else begin
      cycle     <= cycle + 1;
      reg_we    <= 1'b0;
      reg_addr  <= 4'h1;
      reg_wdata <= 16'h0;
      if (next_write < writes && write_cycle[next_write] == cycle) begin
        $display("loop_ctrl: %0t ps write %h %h", $time, write_addr[next_write], write_data[next_write]);
        $fflush();
        reg_we     <= 1'b1;
        reg_addr   <= write_addr[next_write];
        reg_wdata  <= write_data[next_write];
        next_write <= next_write + 1;
      end
    end
  end

  // RUN MONITOR
  logic [3:0] state;
  logic [1:0] gear;
  logic [6:0] medium_code, medium_start;
  logic [8:0] dcdl;
  logic [5:0] fine_code, fine_before;
  int         fine_step;               // last change of the fine code, 0 before the first
  logic       dither, finish, abort, started;
  int         ring_edges, ring_edges_seen;   // div_half rising edges, and their count at the last clk_ctl edge
  int         dither_cycles;
  longint     next_report;

  always_comb begin
    medium_code = '0;
    fine_code   = '0;
    for (int k = 0; k < 127; k++)
      medium_code += medium_therm[k];
    for (int k = 0; k < 63; k++)
      fine_code += fine_therm[k];
    dcdl = {coarse, 5'd0};
    for (int k = 0; k < 31; k++)
      dcdl += dcdl_fine_therm[k];
  end

  initial ring_edges = 0;

  always @(posedge div_half)
    ring_edges++;

  // Status is latched only on cycles when the port reads it.
  always_ff @(posedge clk_ctl or negedge rst_n) begin
    if (!rst_n) begin
      state <= '0;
      gear  <= '0;
    end else if (!reg_we && reg_addr == 4'h1) begin
      state <= reg_rdata[7:4];
      gear  <= reg_rdata[9:8];
    end
  end

  always @(posedge clk_ctl or negedge rst_n) begin
    if (!rst_n) begin
      started       <= 1'b0;
      medium_start  <= '0;
      fine_before   <= '0;
      fine_step     <= 0;
      dither        <= 1'b0;
      dither_cycles <= 0;
      finish        <= 1'b0;
      abort         <= 1'b0;
      ring_edges_seen <= 0;
    end else begin
      ring_edges_seen <= ring_edges;

      // Codes in use once the sequencer leaves idle and bias settle
      if (!started && state >= 4'd4 && state <= 4'd8) begin
        started      <= 1'b1;
        medium_start <= medium_code;
        fine_before  <= fine_code;
      end

      if (started && fine_code != fine_before) begin
        int change;
        change = int'(fine_code) - int'(fine_before);
        if (!dither && (change == 1 || change == -1) && fine_step == -change) begin
          dither <= 1'b1;
          $display("loop_ctrl: %0t ps dither starts at medium %0d fine %0d", $time, medium_code, fine_code);
          $fflush();
        end
        fine_step   <= change;
        fine_before <= fine_code;
      end

      if (dither && !finish) begin
        dither_cycles <= dither_cycles + 1;
        if (dither_cycles + 1 >= dither_cycles_kept) begin
          finish <= 1'b1;
          $display("loop_ctrl: %0t ps finish", $time);
          $fflush();
        end
      end
      if (finish_cycle != 0 && cycle >= finish_cycle && !finish) begin
        finish <= 1'b1;
        $display("loop_ctrl: %0t ps finish at cycle %0d", $time, cycle);
        $fflush();
      end

      if (!abort && !finish) begin
        if (state == 4'd9 || state == 4'd10) begin
          abort <= 1'b1;
          $display("loop_ctrl: %0t ps abort: sequencer state %0d", $time, state);
          $fflush();
        end else if (state >= 4'd4 && state <= 4'd8 && ring_edges == ring_edges_seen) begin
          abort <= 1'b1;
          $display("loop_ctrl: %0t ps abort: the ring stopped (no div_half edge in a logic cycle)", $time);
          $fflush();
        end else if (!dither && cycle >= cycle_limit) begin
          abort <= 1'b1;
          $display("loop_ctrl: %0t ps abort: no dither within %0d logic cycles", $time, cycle_limit);
          $fflush();
        end else if (started && (medium_code > medium_start + medium_walk || medium_code + medium_walk < medium_start)) begin
          abort <= 1'b1;
          $display("loop_ctrl: %0t ps abort: medium code %0d runs away from %0d", $time, medium_code, medium_start);
          $fflush();
        end
      end
    end
  end

  // PROGRESS
  logic [3:0] state_shown;
  logic [1:0] gear_shown;

  initial begin
    next_report = REPORT_PS;
    state_shown = 4'hf;
    gear_shown  = 2'd0;
  end

  always @(posedge clk_ctl) begin
    if (state != state_shown || gear != gear_shown) begin
      $display("loop_ctrl: %0t ps state %0d gear %0d medium %0d fine %0d", $time, state, gear, medium_code, fine_code);
      $fflush();
      state_shown = state;
      gear_shown  = gear;
    end
    if ($time >= next_report) begin
      $display("loop_ctrl: progress %0d ns state %0d gear %0d medium %0d fine %0d dcdl %0d",
               $time / 1000, state, gear, medium_code, fine_code, dcdl);
      $fflush();
      next_report = next_report + REPORT_PS;
    end
  end

  // OUTPUTS
  // Outputs change at the clock edge here. Clock insertion and clock-to-output
  // delay are added on the analog side by the bridges and the d_cosim delay.
  localparam int OUTW = 246;

  logic [OUTW-1:0] out;

  assign {out8, out7, out6, out5, out4, out3, out2, out1, out0} = out;

  assign out = {abort, finish, dither, state, gear, locked, en, s, m, band,
                load, inject, arm_t1, dcdl_fine_therm, coarse, fine_therm, medium_therm};

endmodule
