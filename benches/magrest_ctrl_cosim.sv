// The controller as ngspice runs it through d_cosim, logging each code it presents for the decoder.
`timescale 1ns / 1ns

// Every file keeps 1 ns precision. The co-simulation shim reports an error for a time reversal longer than
// one tick, and ngspice backs up by up to 40 ps when it rejects a step just after a clock edge.

module magrest_ctrl_cosim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        start,
    input  logic        osr,
    input  logic        bit_in,
    output logic [16:0] code,
    output logic        valid,
    output logic        ready,
    output logic        busy,
    output logic        bit_out,
    output logic        bit_valid,
    output logic        int_rst
);

  int conversions = 0;

  magrest_ctrl controller (.*);

  always @(negedge clk) begin
    if (valid) begin
      conversions = conversions + 1;
      $display("\nmagrest controller %0d code %0d", conversions, $signed(code));
    end
  end

endmodule
