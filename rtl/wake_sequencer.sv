// ----------------------------------------------------------------------------
// wake_sequencer.sv   Holds ready low until bias and gain settle
// ----------------------------------------------------------------------------
module wake_sequencer (
  input  logic clk,
  input  logic en,
  input  logic bias_ok,
  output logic ready
);

  // Periods counted after the release. bias_ok rises 85 to 135 ns after
  // the en edge over the corners, crossings and mismatch samples of the
  // startup bench, and ready must rise after 850 ns and before 1200 ns.
  // Two release stages and the clock phase put ready 29 to 30 periods of
  // 31.25 ns after bias_ok, so 991 to 1073 ns after en, which leaves about
  // 130 ns of margin on either side.
  localparam int unsigned COUNT = 27;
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
