// ----------------------------------------------------------------------------
// logic_tb.sv   Self-checking bench of the wake sequencer
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_tb;

  localparam realtime PERIOD  = 31.25;
  localparam int      COUNTED = 24;

  // Two release stages and the output register follow the counted periods,
  // so ready rises on the 27th rising clock edge after the release.
  localparam int READY_EDGE = COUNTED + 3;

  // The clear that a band change holds is released on the second edge
  // after it, once both band stages have taken the new level.
  localparam int BAND_EDGE = READY_EDGE + 2;

  // ----------------------------------------------------------------------------
  // Clock, model and sequencer
  // ----------------------------------------------------------------------------
  logic clk = 1'b0;
  logic en;
  logic band;
  logic bias_ok;
  logic ready;

  always #(PERIOD / 2) clk = ~clk;

  bias_reference bias (.en(en), .bias_ok(bias_ok));
  wake_sequencer dut  (.clk(clk), .en(en), .band(band), .bias_ok(bias_ok), .ready(ready));

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------
  int checks   = 0;
  int failures = 0;

  task automatic check(input bit ok, input string name, input string detail);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s (%0.3f ns)", name, detail, $realtime);
    end
  endtask

  // activity in power-down
  // Changes within 1 ns of the en edge are the clear itself and are not
  // counted.
  realtime low_since = 0.0;
  int      toggles   = 0;

  always @(en)
    if (en !== 1'b1) low_since = $realtime;

  always @(dut.clk_gated or dut.band_sync or dut.release_sync or dut.count or dut.counted or dut.ready)
    if (en === 1'b0 && $realtime - low_since > 1.0) toggles++;

  always @(posedge en) begin
    if ($realtime - low_since > 1.0)
      check(toggles == 0, "quiet",
            $sformatf("%0d changes inside the sequencer while en was low", toggles));
    toggles = 0;
  end

  // ----------------------------------------------------------------------------
  // Stimulus helpers
  // ----------------------------------------------------------------------------
  task automatic at_phase(input realtime offset_ns);
    @(posedge clk);
    #(offset_ns);
  endtask

  // From a release, ready must stay low up to the given edge and then stay
  // high.
  task automatic expect_ready(input string name, input int ready_edge = READY_EDGE);
    int rise_edge = 0;
    bit dropped   = 1'b0;
    for (int edge_index = 1; edge_index <= ready_edge + 8; edge_index++) begin
      @(posedge clk);
      #1;
      if (ready === 1'b1 && rise_edge == 0) rise_edge = edge_index;
      if (ready !== 1'b1 && rise_edge != 0) dropped = 1'b1;
    end
    if (rise_edge == 0)
      check(1'b0, name, $sformatf("ready did not rise within %0d edges of the release", ready_edge + 8));
    else
      check(rise_edge == ready_edge, name,
            $sformatf("ready rose on edge %0d after the release, expected %0d", rise_edge, ready_edge));
    check(!dropped, name, "ready fell again after rising");
  endtask

  // ready must stay low for a number of edges
  task automatic expect_low(input string name, input int edges);
    int high_edges = 0;
    for (int edge_index = 1; edge_index <= edges; edge_index++) begin
      @(posedge clk);
      #1;
      if (ready !== 1'b0) high_edges++;
    end
    check(high_edges == 0, name, $sformatf("ready was not low on %0d of %0d edges", high_edges, edges));
  endtask

  // last rising edge of ready
  realtime ready_rose_at = -1.0;

  always @(posedge ready) ready_rose_at = $realtime;

  // ready must stay low from the call until the release
  task automatic await_release(input string name);
    realtime since = $realtime;
    wait (en === 1'b1 && bias_ok === 1'b1);
    check(ready === 1'b0 && ready_rose_at < since, name, "ready rose before the release");
  endtask

  task automatic drop_enable(input string name, input realtime offset_ns);
    at_phase(offset_ns);
    en = 1'b0;
    #0.01;
    check(ready === 1'b0, name, "ready did not fall at once with en");
    repeat (4) @(posedge clk);
  endtask

  // ----------------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------------
  // en edges inside and outside the high phase of the clock, bias_ok 85 to
  // 135 ns behind en, so the release takes several phases against the clock
  task automatic wake_cases(input string prefix, input string fall_name);
    for (int phase = 0; phase < 2; phase++)
      for (int delay = 0; delay < 3; delay++) begin
        realtime offset = phase ? 20.0 : 3.0;
        bias.rise_ns = 85.0 + 25.0 * delay;
        at_phase(offset);
        en = 1'b1;
        await_release({prefix, "_before_release"});
        expect_ready($sformatf("%s_%0.0f_%0.0f", prefix, offset, bias.rise_ns));
        drop_enable(fall_name, offset + 4.0);
      end
  endtask

  // reference that does not come up, then comes up late
  task automatic held_low_case;
    bias.drop = 1'b1;
    at_phase(12.0);
    en = 1'b1;
    expect_low("held_low", 60);
    at_phase(9.0);
    bias.drop = 1'b0;
    expect_ready("held_low_release");
    drop_enable("held_low_fall", 22.0);
  endtask

  // bias_ok drops mid-count, across an edge and between edges, and after ready
  task automatic mid_count_cases;
    bias.rise_ns = 110.0;
    at_phase(20.0);
    en = 1'b1;
    await_release("mid_count_release");
    repeat (15) @(posedge clk);
    #10;
    bias.low_for(40.0);
    expect_ready("drop_across_edge");

    at_phase(5.0);
    bias.low_for(3.0);
    expect_ready("drop_between_edges");

    at_phase(7.0);
    bias.drop = 1'b1;
    #0.01;
    check(ready === 1'b0, "drop_after_ready", "ready did not fall at once with bias_ok");
    #20;
    bias.drop = 1'b0;
    expect_ready("drop_after_ready");
    drop_enable("mid_count_fall", 11.0);
  endtask

  // bias_ok pulses covering 1, 10 and READY_EDGE - 1 rising edges
  task automatic short_pulse_cases;
    bias.drop = 1'b1;
    at_phase(14.0);
    en = 1'b1;
    repeat (8) @(posedge clk);
    for (int index = 0; index < 3; index++) begin
      int      width = index == 0 ? 1 : index == 1 ? 10 : READY_EDGE - 1;
      realtime since;
      at_phase(8.0);
      since = $realtime;
      bias.pulse = 1'b1;
      repeat (width) @(posedge clk);
      #4;
      bias.pulse = 1'b0;
      repeat (READY_EDGE + 4) @(posedge clk);
      #1;
      check(ready === 1'b0 && ready_rose_at < since, $sformatf("pulse_%0d", width),
            $sformatf("ready rose during or after a bias_ok pulse over %0d edges", width));
    end
    bias.drop = 1'b0;
    drop_enable("pulse_fall", 26.0);
  endtask

  // a new en edge mid-count, with bias_ok falling too and with bias_ok held
  task automatic restart_cases;
    bias.rise_ns = 100.0;
    at_phase(20.0);
    en = 1'b1;
    await_release("restart_first_release");
    repeat (15) @(posedge clk);
    at_phase(5.0);
    en = 1'b0;
    repeat (2) @(posedge clk);
    #10;
    en = 1'b1;
    await_release("restart_before_release");
    expect_ready("restart_new_edge");

    // en low for less than the model's fall delay, so bias_ok stays high
    drop_enable("restart_fall", 20.0);
    bias.rise_ns = 100.0;
    at_phase(18.0);
    en = 1'b1;
    await_release("restart_short_release");
    repeat (15) @(posedge clk);
    at_phase(20.0);
    en = 1'b0;
    #3;
    en = 1'b1;
    check(bias_ok === 1'b1, "restart_short_low", "bias_ok fell in a 3 ns low of en");
    expect_ready("restart_short_low");
    drop_enable("restart_short_fall", 9.0);
  endtask

  // band changes in power-down, 10 ns before en and 5 ns after it, none of
  // which may move the ready time
  task automatic band_asleep_cases;
    repeat (6) @(posedge clk);
    at_phase(7.0);
    band = ~band;
    repeat (6) @(posedge clk);
    at_phase(12.0);
    band = ~band;
    at_phase(25.0);
    band = ~band;
    bias.rise_ns = 85.0;
    at_phase(20.0);
    en = 1'b1;
    await_release("band_asleep_release");
    expect_ready("band_asleep");
    drop_enable("band_asleep_fall", 5.0);

    at_phase(10.0);
    band = ~band;
    #10;
    en = 1'b1;
    await_release("band_before_en_release");
    expect_ready("band_before_en");
    drop_enable("band_before_en_fall", 14.0);

    at_phase(20.0);
    en = 1'b1;
    #5;
    band = ~band;
    await_release("band_after_en_release");
    expect_ready("band_after_en");
    drop_enable("band_after_en_fall", 8.0);
  endtask

  // band changes mid-count, after ready, faster than the count, and in
  // pulses shorter than a period between two edges and across one
  task automatic band_cases;
    realtime since;
    bias.rise_ns = 100.0;
    at_phase(9.0);
    en = 1'b1;
    await_release("band_first_release");
    repeat (12) @(posedge clk);

    at_phase(6.0);
    band = ~band;
    expect_ready("band_mid_count", BAND_EDGE);

    at_phase(21.0);
    band = ~band;
    #0.01;
    check(ready === 1'b0, "band_after_ready", "ready did not fall at once with band");
    expect_ready("band_after_ready", BAND_EDGE);

    // five changes 8 to 12 edges apart
    at_phase(13.0);
    since = $realtime;
    band = ~band;
    #0.01;
    check(ready === 1'b0, "band_toggle", "ready did not fall at once with band");
    for (int index = 1; index < 5; index++) begin
      repeat (7 + index) @(posedge clk);
      #(2.0 + 6.0 * index);
      band = ~band;
    end
    check(ready_rose_at < since, "band_toggle", "ready rose while band was changing");
    expect_ready("band_toggle", BAND_EDGE);

    // An 8 ns pulse between edges clears but never reaches the band stages.
    at_phase(18.0);
    band = ~band;
    #0.01;
    check(ready === 1'b0, "band_pulse_between_edges", "ready did not fall at once with band");
    #8;
    band = ~band;
    expect_ready("band_pulse_between_edges");

    // A 10 ns pulse across an edge passes through both band stages.
    at_phase(26.0);
    band = ~band;
    #0.01;
    check(ready === 1'b0, "band_pulse_across_edge", "ready did not fall at once with band");
    #10;
    band = ~band;
    expect_ready("band_pulse_across_edge", BAND_EDGE);
    drop_enable("band_fall", 17.0);
  endtask

  // power-down with the clock running, bias_ok glitching high and low
  task automatic quiet_cases;
    en = 1'b0;
    repeat (40) @(posedge clk);
    at_phase(6.0);
    bias.high_for(200.0);
    repeat (10) @(posedge clk);
    bias.high_for(3000.0);
    bias.low_for(100.0);
    repeat (20) @(posedge clk);
    check(ready === 1'b0, "quiet_ready", "ready was not low in power-down");
  endtask

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------
  initial begin
    #1;
    en   = 1'b0;
    band = 1'b1;
    repeat (4) @(posedge clk);
    check(ready === 1'b0, "power_up", "ready was not low after power-up with en low");

    // band high from power-up, then low from the power-down changes on
    wake_cases("wake_band_high", "band_high_enable_fall");
    band_asleep_cases;
    wake_cases("wake", "enable_fall");
    held_low_case;
    mid_count_cases;
    short_pulse_cases;
    restart_cases;
    band_cases;
    quiet_cases;

    // the last power-down window has no en edge to close it
    at_phase(2.0);
    en = 1'b1;
    #1;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #200000;
    $fatal(1, "logic_tb: the cases did not finish within 200 us");
  end

endmodule
