`timescale 1ps/1ps
// Testbench for the bench-side loop logic, closed around a behavioural ring and comparator.
module loop_logic_tb;

  // RING AND COMPARATOR MODEL
  localparam real T0          = 407.0;   // ps
  localparam real RING_GAIN   = 1.0;     // ps of T1 per fine unit, coarse to settle fast
  localparam real BASE_DELAY  = 250.0;   // ps
  localparam real COARSE_STEP = 36.0;    // ps
  localparam real FINE_STEP   = 3.0;     // ps
  localparam int  TARGET      = 66 * 30 + 7;

  logic         clk = 1'b0;
  logic         rst_n;
  logic         early = 1'b0;
  logic [29:0]  out7, out6, out5, out4, out3, out2, out1, out0;
  logic [239:0] out;

  loop_logic dut (.in({rst_n, early, clk}), .*);

  assign out = {out7, out6, out5, out4, out3, out2, out1, out0};

  always #5000 clk = !clk;

  // OUTPUT FIELDS
  wire [126:0] medium_therm    = out[126:0];
  wire [62:0]  fine_therm      = out[189:127];
  wire [3:0]   coarse          = out[193:190];
  wire [30:0]  dcdl_fine_therm = out[224:194];
  wire         arm_t1          = out[225];
  wire         inject          = out[226];
  wire         load            = out[227];
  wire [2:0]   band            = out[230:228];
  wire         m               = out[231];
  wire [2:0]   s               = out[234:232];
  wire         en              = out[235];
  wire [1:0]   gear            = out[237:236];
  wire         searching       = out[238];
  wire         done            = out[239];

  function automatic int ones(input logic [126:0] units);
    int count = 0;
    for (int k = 0; k < 127; k++) count += units[k];
    return count;
  endfunction

  function automatic real dcdl_delay();
    return BASE_DELAY + coarse * COARSE_STEP + ones(dcdl_fine_therm) * FINE_STEP;
  endfunction

  function automatic int position();
    return ones(medium_therm) * 30 + ones(fine_therm);
  endfunction

  int edge_count = 0;
  always @(posedge clk) if (rst_n) edge_count++;

  always @(posedge clk) begin
    bit decision;
    #5000 decision = ((arm_t1 ? T0 + RING_GAIN * (TARGET - position()) : T0) > dcdl_delay());
    #2500 early = decision;
  end

  // CHECKS
  int passed = 0, failed = 0;
  int errors;
  int unknown_outputs = 0;
  int late_outputs = 0;
  realtime last_edge;

  always @(posedge clk) last_edge = $realtime;

  always @(out) begin
    if ($isunknown(out) && $realtime > 0) unknown_outputs++;
    if (rst_n && $realtime != last_edge) late_outputs++;
  end

  `include "cases.svh"

  function automatic int plusarg(input string name);
    int value;
    if (!$value$plusargs({name, "=%d"}, value))
      $fatal(1, "loop_logic_tb: +%s= missing", name);
    return value;
  endfunction

  // TESTS
  initial begin
    int band_value, medium_value, fine_value, m_value, s_value;
    int wait_inject, wait_search, wait_track;
    int inject_edge, search_edge, done_edge, track_edge;

    $timeformat(-9, 1, " ns", 0);
    band_value   = plusarg("band");
    medium_value = plusarg("medium");
    fine_value   = plusarg("fine");
    m_value      = plusarg("m");
    s_value      = plusarg("s");
    wait_inject  = plusarg("wait_inject");
    wait_search  = plusarg("wait_search");
    wait_track   = plusarg("wait_track");

    // Reset
    begin_case();
    rst_n = 1'b0;
    #1000;
    check(!$isunknown(out), "unknown output in reset");
    check(load && !inject && !searching && !done && !arm_t1, "reset state");
    check(band == band_value && m == m_value && s == s_value && en, "static outputs");
    check(ones(medium_therm) == medium_value && ones(fine_therm) == fine_value, "tracker presets");
    #21000 rst_n = 1'b1;
    end_case("reset");

    // Start order, counted in clock edges after reset
    begin_case();
    inject_edge = wait_inject > 0 ? wait_inject : 1;
    search_edge = inject_edge + wait_search + 1;
    done_edge   = search_edge + 9;
    track_edge  = done_edge + 1 + wait_track;
    while (edge_count < track_edge + 2) begin
      @(negedge clk);
      check(load == (edge_count < inject_edge) && inject == (edge_count >= inject_edge),
            $sformatf("load %0d inject %0d after edge %0d", load, inject, edge_count));
      check(searching == (edge_count >= search_edge && edge_count < done_edge),
            $sformatf("searching %0d after edge %0d", searching, edge_count));
      check(done == (edge_count >= done_edge), $sformatf("done %0d after edge %0d", done, edge_count));
      check(dut.track_enable == (edge_count >= track_edge),
            $sformatf("tracker enable %0d after edge %0d", dut.track_enable, edge_count));
    end
    end_case("start_order");

    // Output map against the blocks inside
    begin_case();
    repeat (40) begin
      @(negedge clk);
      check(medium_therm == dut.medium_therm && fine_therm == dut.fine_therm, "tracker thermometers");
      check(coarse == dut.coarse && dcdl_fine_therm == dut.dcdl_fine_therm, "DCDL code");
      check(arm_t1 == dut.arm_t1 && inject == dut.inject && load == dut.load, "control bits");
      check(gear == dut.gear && searching == dut.searching && done == dut.tic_done, "status bits");
    end
    end_case("output_map");

    // DCDL code brackets T0, loop settles in the acquisition gears
    begin_case();
    repeat (400) @(negedge clk);
    check(dcdl_delay() < T0 + FINE_STEP && dcdl_delay() > T0 - 2 * FINE_STEP,
          $sformatf("DCDL at %.1f ps for T0 %.1f ps", dcdl_delay(), T0));
    check(gear == 2'd1, $sformatf("gear %0d, expected the fine gear", gear));
    check(position() >= TARGET - 4 && position() <= TARGET + 4,
          $sformatf("position %0d, target %0d", position(), TARGET));
    check(inject && !load && en, "control bits after settling");
    end_case("loop_settles");

    begin_case();
    check(unknown_outputs == 0, $sformatf("%0d changes to an unknown output", unknown_outputs));
    check(late_outputs == 0, $sformatf("%0d output changes away from a clock edge", late_outputs));
    end_case("outputs_known_and_on_edges");

    $display("loop_logic_tb: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
