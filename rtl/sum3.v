// Triple summation of the modulator bit stream for the incremental estimate of equation (2).
// Three accumulators in cascade, each adding the value the stage before it held ahead of the
// same clock edge, so after n steps total is the sum over m < n, l < m, k < l of d_k, with
// d_k = +1 for a 1 and -1 for a 0. clear starts a conversion and wins over step.

module sum3 (
    input  wire               clock,
    input  wire               clear,
    input  wire               step,
    input  wire               data,
    output wire signed [31:0] total
);

  // The widths hold the largest magnitudes, n, n(n-1)/2 and n(n-1)(n-2)/6, that an all-ones or
  // all-zeros stream reaches. At n = 2048 the third is 1 429 559 296, below 2^31, and the first
  // stage to wrap is the third one at n = 2346.
  reg signed [12:0] first;
  reg signed [22:0] second;
  reg signed [31:0] third;

  always @(posedge clock) begin
    if (clear) begin
      first  <= 13'sd0;
      second <= 23'sd0;
      third  <= 32'sd0;
    end else if (step) begin
      first  <= data ? first + 13'sd1 : first - 13'sd1;
      second <= second + first;
      third  <= third + second;
    end
  end

  assign total = third;

endmodule
