// Fourth-order sinc decimator, H(z) = ((1 - z^-M) / (M (1 - z^-1)))^4, in Hogenauer form.
// Four integrators take one sample per step and four combs run once every M steps on the
// decimated value. The integrators add through in one period, not one period per stage, so that
// the fourth result, latched after exactly 4 M steps from clear, has seen the whole impulse response.
// result is the integer sum with a DC gain of M^4 = 2^36 at M = 512, so the scaling to unity is
// a binary point placed 36 bits up, and no shift or divider is built.

module sinc4 #(
    parameter integer DECIMATION = 512,
    parameter integer INPUT_WIDTH = 2,
    localparam integer WIDTH = INPUT_WIDTH + 4 * $clog2(DECIMATION)
) (
    input  wire                          clock,
    input  wire                          clear,
    input  wire                          step,
    input  wire signed [INPUT_WIDTH-1:0] sample,
    output reg  signed [WIDTH-1:0]       result,
    output reg                           strobe,
    output reg                           valid
);

  // parameter checks
  generate
    if (DECIMATION < 2 || (DECIMATION & (DECIMATION - 1)) != 0) begin : decimation_not_power_of_two
      $error("sinc4: DECIMATION must be a power of two of 2 or more");
    end
  endgenerate

  localparam integer PHASE_WIDTH = $clog2(DECIMATION);
  localparam [PHASE_WIDTH-1:0] PHASE_LAST = {PHASE_WIDTH{1'b1}};

  reg signed [WIDTH-1:0] integrator1, integrator2, integrator3, integrator4;
  reg signed [WIDTH-1:0] delay1, delay2, delay3, delay4;
  reg [PHASE_WIDTH-1:0] phase;
  reg [2:0] results;

  // integrators
  // Every stage wraps modulo 2^WIDTH. The comb differences undo the wrap, and the final value
  // fits the width, so the result is exact.
  wire signed [WIDTH-1:0] sum1 = integrator1 + sample;
  wire signed [WIDTH-1:0] sum2 = integrator2 + sum1;
  wire signed [WIDTH-1:0] sum3 = integrator3 + sum2;
  wire signed [WIDTH-1:0] sum4 = integrator4 + sum3;

  // combs at the decimated rate
  wire signed [WIDTH-1:0] difference1 = sum4 - delay1;
  wire signed [WIDTH-1:0] difference2 = difference1 - delay2;
  wire signed [WIDTH-1:0] difference3 = difference2 - delay3;
  wire signed [WIDTH-1:0] difference4 = difference3 - delay4;

  always @(posedge clock) begin
    if (clear) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
      integrator4 <= '0;
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      delay4 <= '0;
      phase <= '0;
      results <= 3'd0;
      result <= '0;
      strobe <= 1'b0;
      valid <= 1'b0;
    end else begin
      strobe <= 1'b0;
      if (step) begin
        integrator1 <= sum1;
        integrator2 <= sum2;
        integrator3 <= sum3;
        integrator4 <= sum4;
        phase <= phase + 1'b1;

        if (phase == PHASE_LAST) begin
          delay1 <= sum4;
          delay2 <= difference1;
          delay3 <= difference2;
          delay4 <= difference3;
          result <= difference4;
          strobe <= 1'b1;
          if (results != 3'd4)
            results <= results + 3'd1;
          valid <= (results >= 3'd3);
        end
      end
    end
  end

endmodule
