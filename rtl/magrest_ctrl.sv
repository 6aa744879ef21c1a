// Conversion controller of the Magrest incremental ADC.
// After power-down or reset it counts 20 clock cycles of wake time and raises ready. A start request holds the
// integrators in reset for two more cycles, then takes N = 64 or 256 comparator decisions, one per rising clock
// edge, and sums them twice so that code = sum over k of (N + 1 - k) * bit[k]. pd sets a two-flop hold chain
// asynchronously, so any pd level or pulse aborts the conversion, clears ready and stops the clock of every
// other flop until the chain clears again.
`timescale 1ns / 1ns

module magrest_ctrl (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               pd,
    input  logic               start,
    input  logic               osr,
    input  logic               bit_in,
    output logic signed [16:0] code,
    output logic               valid,
    output logic               ready,
    output logic               busy,
    output logic               bit_out,
    output logic               bit_valid,
    output logic               int_rst
);

  localparam int WAKE_CYCLES = 20;
  localparam int RESET_CYCLES = 2;

  typedef enum logic [1:0] {
    WAKE,
    IDLE,
    RESET,
    CONVERT
  } state_t;

  // power-down hold chain
  logic       sleep_request;
  logic [1:0] hold;
  logic       asleep;

  assign sleep_request = pd | ~rst_n;

  always_ff @(posedge clk or posedge sleep_request) begin
    if (sleep_request) hold <= 2'b11;
    else hold <= {hold[0], 1'b0};
  end

  assign asleep = hold[1];

  // clock gate
  logic gated_clk;

  magrest_clock_gate clock_gate (
      .clk(clk),
      .enable(~asleep),
      .gated_clk(gated_clk)
  );

  // sequencing
  state_t                state;
  logic          [ 8:0]  count;
  logic                  request;
  logic                  request_osr;
  logic                  long_conversion;
  logic signed   [ 9:0]  first_sum;
  logic signed   [16:0]  second_sum;
  logic          [ 8:0]  last_decision;

  assign last_decision = long_conversion ? 9'd255 : 9'd63;

  always_ff @(posedge gated_clk or posedge asleep) begin
    if (asleep) begin
      state           <= WAKE;
      count           <= '0;
      request         <= 1'b0;
      request_osr     <= 1'b0;
      long_conversion <= 1'b0;
      first_sum       <= '0;
      second_sum      <= '0;
      code            <= '0;
      valid           <= 1'b0;
      bit_out         <= 1'b0;
      bit_valid       <= 1'b0;
    end else begin
      valid     <= 1'b0;
      bit_valid <= 1'b0;

      // A start seen outside a conversion is held, with its osr, until the conversion begins.
      if (start && !request && (state == WAKE || state == IDLE)) begin
        request     <= 1'b1;
        request_osr <= osr;
      end

      case (state)
        WAKE: begin
          if (count == 9'(WAKE_CYCLES - 1)) begin
            state <= IDLE;
            count <= '0;
          end else begin
            count <= count + 1'b1;
          end
        end

        IDLE: begin
          if (request || start) begin
            state           <= RESET;
            count           <= '0;
            request         <= 1'b0;
            long_conversion <= request ? request_osr : osr;
            first_sum       <= '0;
            second_sum      <= '0;
          end
        end

        RESET: begin
          if (count == 9'(RESET_CYCLES - 1)) begin
            state <= CONVERT;
            count <= '0;
          end else begin
            count <= count + 1'b1;
          end
        end

        CONVERT: begin
          first_sum  <= first_sum + (bit_in ? 10'sd1 : -10'sd1);
          second_sum <= second_sum + 17'(first_sum) + (bit_in ? 17'sd1 : -17'sd1);
          bit_out    <= bit_in;
          bit_valid  <= 1'b1;
          if (count == last_decision) begin
            state <= IDLE;
            count <= '0;
            code  <= second_sum + 17'(first_sum) + (bit_in ? 17'sd1 : -17'sd1);
            valid <= 1'b1;
          end else begin
            count <= count + 1'b1;
          end
        end

        default: state <= WAKE;
      endcase
    end
  end

  assign ready   = (state != WAKE) && !asleep;
  assign busy    = (state == RESET || state == CONVERT) && !asleep;
  assign int_rst = (state != CONVERT) || asleep;

endmodule
