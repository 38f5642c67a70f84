`timescale 1ps/1ps
// Bench-side wrapper of rinft_ctrl for the closed transistor loop, with a register writer and run monitor.
module loop_ctrl #(
  parameter int DITHER_CYCLES = 10,    // logic cycles kept after the first reversal at single steps
  parameter int CYCLE_LIMIT   = 130,   // logic cycles after reset by which the dither must start
  parameter int MEDIUM_WALK   = 10,    // medium codes from the preset that mean the loop runs away
  parameter int REPORT_PS     = 50000  // progress line interval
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
  //   244       finish: the dither has lasted DITHER_CYCLES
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
        if (dither_cycles + 1 >= DITHER_CYCLES) begin
          finish <= 1'b1;
          $display("loop_ctrl: %0t ps finish", $time);
          $fflush();
        end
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
        end else if (!dither && cycle >= CYCLE_LIMIT) begin
          abort <= 1'b1;
          $display("loop_ctrl: %0t ps abort: no dither within %0d logic cycles", $time, CYCLE_LIMIT);
          $fflush();
        end else if (started && (medium_code > medium_start + MEDIUM_WALK || medium_code + MEDIUM_WALK < medium_start)) begin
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

  // PRELOAD
  // Short runs started near lock put preload.txt in the working folder, one
  // "key value" line per setting, every key below required. The codes and the
  // logic state are deposited into rinft_ctrl's registers as the sequence
  // reaches each state, so the bias settle, phase alignment and pull-in are
  // the product's own with shorter counts, and the DCDL search and the medium
  // gear are skipped. Deposits come 1 ps after the clock edge, once every
  // nonblocking update of that edge has landed.
  initial begin : preload
    localparam int KEYS = 13;
    string names [KEYS];
    int    values [KEYS];
    bit    seen [KEYS];
    int    file, fields, value, index;
    string key;

    names = '{"bias_cycles", "align_cycles", "pull_in_cycles", "n", "band", "medium", "fine",
              "coarse", "dcdl_fine", "gear", "step", "gear_override", "short_window"};
    file = $fopen("preload.txt", "r");
    if (file != 0) begin
      forever begin
        fields = $fscanf(file, "%s %d\n", key, value);
        if (fields <= 0)
          break;
        if (fields != 2)
          $fatal(1, "loop_ctrl: preload.txt has a line that is not 'key value'");
        index = -1;
        for (int k = 0; k < KEYS; k++)
          if (names[k] == key)
            index = k;
        if (index < 0 || seen[index])
          $fatal(1, "loop_ctrl: preload.txt key %s is unknown or repeated", key);
        values[index] = value;
        seen[index] = 1'b1;
      end
      $fclose(file);
      for (int k = 0; k < KEYS; k++)
        if (!seen[k])
          $fatal(1, "loop_ctrl: preload.txt has no %s", names[k]);
      if (values[0] < 1 || values[0] > 256 || values[1] < 1 || values[1] > 256 ||
          values[2] < 1 || values[2] > 256 || values[3] < 14 || values[3] > 18 ||
          values[4] < 0 || values[4] > 7 || values[5] < 0 || values[5] > 127 ||
          values[6] < 0 || values[6] > 63 || values[7] < 0 || values[7] > 15 ||
          values[8] < 0 || values[8] > 31 || !(values[9] == 1 || values[9] == 3) ||
          values[10] < 1 || values[10] > 16 || values[11] < 0 || values[11] > 2 ||
          values[12] < 0 || values[12] > 1)
        $fatal(1, "loop_ctrl: preload.txt has a value out of range");

      // Registers and bias settle, as a manual start would leave them
      @(posedge ctrl.reset_n);
      #1;
      ctrl.registers.enable        = 1'b1;
      ctrl.registers.n_code        = 5'(values[3]);
      ctrl.registers.manual        = 1'b1;
      ctrl.registers.gear_override = 2'(values[11]);
      ctrl.registers.short_window  = values[12][0];
      ctrl.registers.manual_band   = 3'(values[4]);
      ctrl.registers.manual_medium = 7'(values[5]);
      ctrl.registers.manual_fine   = 6'(values[6]);
      ctrl.control.manual_run      = 1'b1;
      ctrl.control.m               = values[3] >= 16;
      ctrl.control.s               = 3'(values[3] >= 16 ? values[3] - 16 : values[3] - 12);
      ctrl.control.state           = 4'd1;
      ctrl.control.timer           = 8'(values[0] - 1);
      $display("loop_ctrl: %0t ps preload bias settle, band %0d medium %0d fine %0d",
               $time, values[4], values[5], values[6]);
      $fflush();

      wait (ctrl.state == 4'd4);
      #1;
      ctrl.control.timer = 8'(values[1] - 1);
      wait (ctrl.state == 4'd5);
      #1;
      ctrl.control.timer = 8'(values[2] - 1);

      // Acquisition from the DCDL code given, calibration cycle first
      wait (ctrl.state == 4'd6);
      #1;
      ctrl.control.state          = 4'd7;
      ctrl.comparator.start_q     = 1'b1;
      ctrl.comparator.searching   = 1'b0;
      ctrl.comparator.done        = 1'b1;
      ctrl.comparator.coarse      = 4'(values[7]);
      ctrl.comparator.fine        = 5'(values[8]);
      ctrl.comparator.arm_t1      = 1'b0;
      ctrl.track.running          = 1'b1;
      ctrl.track.medium_state     = 7'(values[5]);
      ctrl.track.fine_state       = 6'(values[6]);
      ctrl.track.gear             = 2'(values[9]);
      ctrl.track.step             = 5'(values[10]);
      ctrl.track.fraction         = 5'd16;
      ctrl.track.after_carry      = 1'b0;
      ctrl.track.have_last        = 1'b0;
      ctrl.track.settle_count     = 2'd0;
      $display("loop_ctrl: %0t ps preload acquisition, dcdl %0d, gear %0d step %0d",
               $time, values[7] * 32 + values[8], values[9], values[10]);
      $fflush();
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
