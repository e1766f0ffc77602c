// ----------------------------------------------------------------------------
// reset_tb.sv   Power-up of the wake sequencer without a reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

  localparam realtime PERIOD = 31.25;
  localparam int      CASES  = 5;

  // Every input is unknown until the supply is up at 1 ns. The first rising
  // clock edge follows at 1 + PERIOD / 2.
  localparam realtime SUPPLY_UP  = 1.0;
  localparam realtime BAND_KNOWN = 15.0;
  localparam realtime RUN       = 60 * PERIOD;

  // ----------------------------------------------------------------------------
  // Five sequencers from power-up
  // ----------------------------------------------------------------------------
  // 0  en low, band low
  // 1  en high before the first clock edge, bias_ok 110 ns later, band high
  // 2  bias_ok high before en, en at 200 ns, band high
  // 3  en and bias_ok low with the clock held low, band low
  // 4  as 1, with band unknown until just before the first clock edge
  logic             clk;
  logic             clk_held;
  logic [CASES-1:0] en;
  logic [CASES-1:0] band;
  logic [CASES-1:0] bias_ok;
  logic [CASES-1:0] ready;

  wake_sequencer dut0 (.clk(clk),      .en(en[0]), .band(band[0]), .bias_ok(bias_ok[0]), .ready(ready[0]));
  wake_sequencer dut1 (.clk(clk),      .en(en[1]), .band(band[1]), .bias_ok(bias_ok[1]), .ready(ready[1]));
  wake_sequencer dut2 (.clk(clk),      .en(en[2]), .band(band[2]), .bias_ok(bias_ok[2]), .ready(ready[2]));
  wake_sequencer dut3 (.clk(clk_held), .en(en[3]), .band(band[3]), .bias_ok(bias_ok[3]), .ready(ready[3]));
  wake_sequencer dut4 (.clk(clk),      .en(en[4]), .band(band[4]), .bias_ok(bias_ok[4]), .ready(ready[4]));

  initial begin
    #(SUPPLY_UP);
    clk      = 1'b0;
    clk_held = 1'b0;
    en       = 5'b10010;
    band     = 5'bx0110;
    bias_ok  = 5'b00100;
    forever #(PERIOD / 2) clk = ~clk;
  end

  initial begin
    #(BAND_KNOWN) band[4] = 1'b1;
  end

  initial begin
    #(SUPPLY_UP + 110.0);
    bias_ok[1] = 1'b1;
    bias_ok[4] = 1'b1;
  end

  initial begin
    #200.0 en[2] = 1'b1;
  end

  // ----------------------------------------------------------------------------
  // Samples
  // ----------------------------------------------------------------------------
  // ready is sampled 1 ns after every clock edge and after every change of
  // its own, from 1 ns after the supply.
  int samples = 0;
  int unknown = 0;
  realtime rose_at [CASES];

  initial
    for (int index = 0; index < CASES; index++) rose_at[index] = -1.0;

  task automatic sample(input string when);
    for (int index = 0; index < CASES; index++) begin
      samples++;
      if ($isunknown(ready[index])) begin
        unknown++;
        $display("FAIL reset_%0d: ready is %b %s (%0.3f ns)", index, ready[index], when, $realtime);
      end
    end
  endtask

  always @(clk) begin
    #1;
    if ($realtime > SUPPLY_UP + 1.0) sample("after a clock edge");
  end

  always @(ready) begin
    if ($realtime > SUPPLY_UP + 1.0) sample("after a change of ready");
  end

  for (genvar index = 0; index < CASES; index++) begin : rise
    always @(posedge ready[index])
      if (rose_at[index] < 0.0 && ready[index] === 1'b1) rose_at[index] = $realtime;
  end

  initial begin
    #(SUPPLY_UP + 1.0);
    sample("after the supply");
    #(RUN);
    sample("at the end");
    for (int index = 0; index < CASES; index++)
      if (rose_at[index] < 0.0) $display("* reset_%0d: ready stayed low", index);
      else                      $display("* reset_%0d: ready rose at %0.3f ns", index, rose_at[index]);
    $display("reset_samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
