// ----------------------------------------------------------------------------
// wake_sequencer.sv   Holds ready low until bias and gain settle
// ----------------------------------------------------------------------------
module wake_sequencer (
  input  logic clk,
  input  logic en,
  input  logic bias_ok,
  output logic ready
);

  // Periods counted after the release. bias_ok rises 72 to 154 ns after
  // the en edge at the corners, and up to about 280 ns after a 100 ns
  // supply ramp at ss_cold, where the supply detector starts from zero. The
  // gain settles within 380 ns, and ready must rise before 1200 ns. Two
  // release stages and the clock phase put ready 26 to 27 periods of
  // 31.25 ns after bias_ok, so 885 to 998 ns after en and about 1030 ns
  // after the ramp at ss_cold.
  localparam int unsigned COUNT = 24;
  localparam int unsigned WIDTH = $clog2(COUNT + 1);

  // clock gate
  // A plain AND keeps the clock out of every flip-flop in power-down. A
  // runt pulse at either en edge is harmless, because the clear is then
  // asserted.
  logic clk_gated;
  assign clk_gated = clk & en;

  // asynchronous clear
  logic clear_n;
  assign clear_n = en & bias_ok;

  // release synchroniser
  logic [1:0] release_sync;
  always_ff @(posedge clk_gated or negedge clear_n)
    if (!clear_n) release_sync <= '0;
    else          release_sync <= {release_sync[0], 1'b1};

  // period counter
  logic [WIDTH-1:0] count;
  always_ff @(posedge clk_gated or negedge clear_n)
    if (!clear_n)                               count <= '0;
    else if (release_sync[1] && count != COUNT) count <= count + 1'b1;

  always_ff @(posedge clk_gated or negedge clear_n)
    if (!clear_n) ready <= 1'b0;
    else          ready <= (count == COUNT);

endmodule
