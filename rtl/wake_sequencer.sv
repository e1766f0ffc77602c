// ----------------------------------------------------------------------------
// wake_sequencer.sv   Holds ready low until bias and gain settle
// ----------------------------------------------------------------------------
module wake_sequencer (
  input  logic clk,
  input  logic en,
  input  logic band,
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
  // runt pulse at either en edge is harmless to the cleared registers. It
  // can upset the band stages, which the clear leaves alone, and they then
  // hold the clear and ready low until the next two edges sample band again.
  logic clk_gated;
  assign clk_gated = clk & en;

  // band synchroniser
  // The stages are not cleared, so a wake keeps its ready time. They stop
  // with the clock in power-down and catch up with a change made there
  // within two edges of en (47 ns at most), before the earliest bias_ok at
  // 72 ns.
  logic [1:0] band_sync;
  always_ff @(posedge clk_gated)
    band_sync <= {band_sync[0], band};

  // band settled
  // A change of band drops ready through the output gate and holds the
  // clear until the second stage agrees with the pin, so the release and the
  // count start again. Every level on band must last at least 2 ns, because
  // the clear of a narrower runt can miss some flip-flops and ready can then
  // return without a full count.
  logic band_settled;
  assign band_settled = (band == band_sync[1]);

  // asynchronous clear
  logic clear_n;
  assign clear_n = en & bias_ok & band_settled;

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

  logic counted;
  always_ff @(posedge clk_gated or negedge clear_n)
    if (!clear_n) counted <= 1'b0;
    else          counted <= (count == COUNT);

  // ready gate
  // counted is held clear while band_settled is low, so the gate never
  // reopens onto a high counted and cannot pulse ready high.
  assign ready = counted & band_settled;

endmodule
