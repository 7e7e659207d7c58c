// Testbench of sinc4 against the integer filter outputs that tests/test_rtl_filter.py writes, run with vvp -N
`timescale 1ns / 1ps

module sinc4_tb;

  parameter integer SEQUENCES = 1;
  parameter integer INPUT_WIDTH = 16;
  localparam integer DECIMATION = 512;
  localparam integer ORDER = 4;
  localparam integer PERIODS = ORDER * DECIMATION;
  localparam integer WIDTH = INPUT_WIDTH + ORDER * $clog2(DECIMATION);

  // samples and the result expected after every DECIMATION steps
  reg [INPUT_WIDTH-1:0] samples [0:SEQUENCES*PERIODS-1];
  reg [WIDTH-1:0] expected [0:SEQUENCES*ORDER-1];
  initial begin
    $readmemh("sinc4_samples.mem", samples);
    $readmemh("sinc4_expected.mem", expected);
  end

  reg clock = 1'b0;
  always #5 clock = ~clock;

  reg clear = 1'b1;
  reg step = 1'b0;
  reg signed [INPUT_WIDTH-1:0] sample = '0;
  wire signed [WIDTH-1:0] result;
  wire strobe, valid;

  sinc4 #(.DECIMATION(DECIMATION), .INPUT_WIDTH(INPUT_WIDTH)) dut (
      .clock(clock),
      .clear(clear),
      .step(step),
      .sample(sample),
      .result(result),
      .strobe(strobe),
      .valid(valid)
  );

  `include "check.vh"

  integer sequence_number, period, pause, output_number;
  reg signed [WIDTH-1:0] want;

  initial begin
    for (sequence_number = 0; sequence_number < SEQUENCES; sequence_number = sequence_number + 1) begin

      // clear wins over a step with a full-scale sample
      @(negedge clock);
      clear = 1'b1;
      step = 1'b1;
      sample = {1'b0, {(INPUT_WIDTH - 1){1'b1}}};
      @(negedge clock);
      check(result === '0 && strobe === 1'b0 && valid === 1'b0,
            $sformatf("sequence %0d: clear leaves result = %0d, strobe = %b, valid = %b", sequence_number,
                      result, strobe, valid));
      clear = 1'b0;
      output_number = 0;

      for (period = 0; period < PERIODS; period = period + 1) begin

        // a pause of five periods without a step must change nothing
        if (period == 700) begin
          step = 1'b0;
          for (pause = 0; pause < 5; pause = pause + 1) begin
            sample = ~sample;
            @(negedge clock);
            check(strobe === 1'b0, $sformatf("sequence %0d: strobe without a step", sequence_number));
          end
        end

        step = 1'b1;
        sample = samples[sequence_number * PERIODS + period];
        @(negedge clock);
        check(strobe === ((period + 1) % DECIMATION == 0),
              $sformatf("sequence %0d, %0d steps: strobe = %b", sequence_number, period + 1, strobe));

        if ((period + 1) % DECIMATION == 0) begin
          want = expected[sequence_number * ORDER + output_number];
          output_number = output_number + 1;
          check(result === want, $sformatf("sequence %0d, output %0d: result = %0d, expected %0d",
                                           sequence_number, output_number, result, want));
          check(valid === (output_number == ORDER),
                $sformatf("sequence %0d, output %0d: valid = %b", sequence_number, output_number, valid));
          $display("result %0d %0d %0d", sequence_number, output_number, result);
        end
      end

      step = 1'b0;
    end

    report;
  end

endmodule
