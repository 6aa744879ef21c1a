// Latch-based clock gate: enable is taken while clk is low, so gated_clk never glitches.
`timescale 1ns / 1ns

module magrest_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gated_clk = clk & enable_latched;

endmodule
