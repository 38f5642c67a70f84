`timescale 1ps/1ps
// Bench-side start-up sequence around tic_ctrl and tracker for the closed loop.
module loop_logic (
  input  logic [2:0]  in,          // {rst_n, early, clk}
  output logic [29:0] out7, out6, out5, out4, out3, out2, out1, out0
);

  // OUTPUT MAP
  // The Icarus shim of d_cosim passes at most 32 bits a port, so out is
  // split into 30-bit words. The shim lists ports in declaration order and
  // each port MSB first, so the instance lists in[2] to in[0] and then
  // out[239] down to out[0].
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
  //   236-237   gear[1:0]
  //   238       searching
  //   239       done

  logic clk, early, rst_n;
  assign {rst_n, early, clk} = in;

  logic [3:0]   coarse;
  logic [4:0]   dcdl_fine;
  logic [30:0]  dcdl_fine_therm;
  logic         arm_t1, t1_valid, t1_early, searching, tic_done;
  logic [6:0]   medium_code;
  logic [5:0]   fine_code;
  logic [126:0] medium_therm;
  logic [62:0]  fine_therm;
  logic [1:0]   gear;

  // PRESETS
  int band_preset, medium_preset, fine_preset, m_preset, s_preset;
  int wait_inject, wait_search, wait_track;

  initial begin
    int               file;
    logic [8*16-1:0]  key;         // Icarus cannot branch on a string variable
    int               value;
    int               seen;

    seen = 0;
    file = $fopen("presets.txt", "r");
    if (file == 0)
      $fatal(1, "loop_logic: cannot open presets.txt in the working folder");

    while ($fscanf(file, "%s %d", key, value) == 2) begin
      case (key)
        "band":        begin band_preset   = value; seen |= 1 << 0; end
        "medium":      begin medium_preset = value; seen |= 1 << 1; end
        "fine":        begin fine_preset   = value; seen |= 1 << 2; end
        "m":           begin m_preset      = value; seen |= 1 << 3; end
        "s":           begin s_preset      = value; seen |= 1 << 4; end
        "wait_inject": begin wait_inject   = value; seen |= 1 << 5; end
        "wait_search": begin wait_search   = value; seen |= 1 << 6; end
        "wait_track":  begin wait_track    = value; seen |= 1 << 7; end
        default: $fatal(1, "loop_logic: unknown key '%0s' in presets.txt", key);
      endcase
    end
    $fclose(file);

    if (seen != 8'hff) begin
      string missing;
      missing = "";
      if (!seen[0]) missing = {missing, " band"};
      if (!seen[1]) missing = {missing, " medium"};
      if (!seen[2]) missing = {missing, " fine"};
      if (!seen[3]) missing = {missing, " m"};
      if (!seen[4]) missing = {missing, " s"};
      if (!seen[5]) missing = {missing, " wait_inject"};
      if (!seen[6]) missing = {missing, " wait_search"};
      if (!seen[7]) missing = {missing, " wait_track"};
      $fatal(1, "loop_logic: presets.txt lacks%s", missing);
    end
    if (band_preset < 0 || band_preset > 7 || medium_preset < 0 || medium_preset > 127 ||
        fine_preset < 0 || fine_preset > 63 || m_preset < 0 || m_preset > 1 ||
        s_preset < 0 || s_preset > 4 || wait_inject < 0 || wait_search < 0 || wait_track < 0)
      $fatal(1, "loop_logic: a value in presets.txt is out of range");
  end

  // START-UP SEQUENCE
  typedef enum logic [2:0] {LOADING, PULLING, SEARCHING, SETTLING, TRACKING} step_t;

  step_t step;
  int    elapsed;                    // edges since the previous step, less one
  logic  load, inject, start, track_enable;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step         <= LOADING;
      elapsed      <= 0;
      load         <= 1'b1;
      inject       <= 1'b0;
      start        <= 1'b0;
      track_enable <= 1'b0;
    end else begin
      elapsed <= elapsed + 1;

      case (step)
        LOADING:
          if (elapsed + 1 >= wait_inject) begin
            load    <= 1'b0;
            inject  <= 1'b1;
            elapsed <= 0;
            step    <= PULLING;
            if (wait_search == 0) begin
              start <= 1'b1;
              step  <= SEARCHING;
            end
          end

        PULLING:
          if (elapsed + 1 >= wait_search) begin
            start <= 1'b1;
            step  <= SEARCHING;
          end

        SEARCHING:
          if (tic_done) begin
            elapsed <= 0;
            step    <= SETTLING;
            if (wait_track == 0) begin
              track_enable <= 1'b1;
              step         <= TRACKING;
            end
          end

        SETTLING:
          if (elapsed + 1 >= wait_track) begin
            track_enable <= 1'b1;
            step         <= TRACKING;
          end

        default: ;
      endcase
    end
  end

  // LOGIC UNDER TEST
  tic_ctrl tic (
    .clk        (clk),
    .rst_n      (rst_n),
    .clear      (1'b0),
    .start      (start),
    .early      (early),
    .coarse     (coarse),
    .fine       (dcdl_fine),
    .fine_therm (dcdl_fine_therm),
    .arm_t1     (arm_t1),
    .t1_valid   (t1_valid),
    .t1_early   (t1_early),
    .searching  (searching),
    .done       (tic_done)
  );

  first_tracker track (
    .clk           (clk),
    .rst_n         (rst_n),
    .enable        (track_enable),
    .t1_valid      (t1_valid),
    .t1_early      (t1_early),
    .hold_acquire  (1'b1),
    .medium_preset (medium_preset[6:0]),
    .fine_preset   (fine_preset[5:0]),
    .medium_code   (medium_code),
    .fine_code     (fine_code),
    .medium_therm  (medium_therm),
    .fine_therm    (fine_therm),
    .gear          (gear)
  );

  // PROGRESS
  // ngspice in batch mode prints nothing while the transient runs, so the bench relays these.
  localparam longint REPORT_PS = 25000;
  longint next_report = REPORT_PS;

  always @(posedge clk) begin
    if ($time >= next_report) begin
      $display("loop_logic: progress %0d ns step %0d gear %0d medium %0d fine %0d coarse %0d dcdl_fine %0d",
               $time / 1000, step, gear, medium_code, fine_code, coarse, dcdl_fine);
      $fflush();
      next_report = next_report + REPORT_PS;
    end
  end

  // OUTPUTS
  // Outputs change at the clock edge here. Clock insertion and clock-to-output
  // delay are added on the analog side by the bridges and the d_cosim delay.
  localparam int OUTW = 240;

  logic [OUTW-1:0] out;

  assign {out7, out6, out5, out4, out3, out2, out1, out0} = out;

  assign out = {tic_done, searching, gear, 1'b1, s_preset[2:0], m_preset[0], band_preset[2:0],
                load, inject, arm_t1, dcdl_fine_therm, coarse, fine_therm, medium_therm};

endmodule
