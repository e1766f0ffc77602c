// ----------------------------------------------------------------------------
// bias_reference.sv   Behavioural bias_ok of the bias reference
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module bias_reference (
  input  logic en,
  output logic bias_ok
);

  // delays of bias_ok behind en
  realtime rise_ns = 110.0;
  realtime fall_ns = 5.0;

  // glitch controls, driven by the bench
  logic drop  = 1'b0;
  logic pulse = 1'b0;

  // unknown until en is first driven, as before power-up
  logic settled;

  always @(posedge en) begin : rising
    #(rise_ns);
    settled = 1'b1;
  end

  // A low en shorter than fall_ns leaves bias_ok high.
  always @(negedge en) begin
    disable rising;
    #(fall_ns);
    if (en !== 1'b1) settled = 1'b0;
  end

  assign bias_ok = (settled && !drop) || pulse;

  // glitch tasks
  task automatic low_for(input realtime width_ns);
    drop = 1'b1;
    #(width_ns);
    drop = 1'b0;
  endtask

  task automatic high_for(input realtime width_ns);
    pulse = 1'b1;
    #(width_ns);
    pulse = 1'b0;
  endtask

endmodule
