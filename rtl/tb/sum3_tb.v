// Testbench of sum3 against the triple sums that tests/test_rtl_filter.py writes, run with vvp -N
`timescale 1ns / 1ps

module sum3_tb;

  parameter integer SEQUENCES = 1;
  parameter integer PERIODS = 2048;
  localparam integer LENGTH = SEQUENCES * PERIODS;

  // bit streams and the total expected after every step
  reg stream [0:LENGTH-1];
  reg [31:0] expected [0:LENGTH-1];
  initial begin
    $readmemb("sum3_bits.mem", stream);
    $readmemh("sum3_expected.mem", expected);
  end

  reg clock = 1'b0;
  always #5 clock = ~clock;

  reg clear = 1'b1;
  reg step = 1'b0;
  reg data = 1'b0;
  wire signed [31:0] total;

  sum3 dut (
      .clock(clock),
      .clear(clear),
      .step(step),
      .data(data),
      .total(total)
  );

  `include "check.vh"

  integer sequence_number, period, index, pause;
  reg signed [31:0] held;

  initial begin
    for (sequence_number = 0; sequence_number < SEQUENCES; sequence_number = sequence_number + 1) begin

      // clear wins over a step with a 1 on data
      @(negedge clock);
      clear = 1'b1;
      step = 1'b1;
      data = 1'b1;
      @(negedge clock);
      check(total === 32'sd0, $sformatf("sequence %0d: clear leaves total = %0d", sequence_number, total));
      clear = 1'b0;

      for (period = 0; period < PERIODS; period = period + 1) begin
        index = sequence_number * PERIODS + period;

        // half way, step stays low for three periods while data toggles
        if (period == PERIODS / 2) begin
          held = total;
          step = 1'b0;
          for (pause = 0; pause < 3; pause = pause + 1) begin
            data = ~data;
            @(negedge clock);
            check(total === held, $sformatf("sequence %0d: total moved without a step", sequence_number));
          end
        end

        step = 1'b1;
        data = stream[index];
        @(negedge clock);
        check(total === $signed(expected[index]),
              $sformatf("sequence %0d, %0d steps: total = %0d, expected %0d", sequence_number, period + 1,
                        total, $signed(expected[index])));
      end

      step = 1'b0;
      $display("total %0d %0d", sequence_number, total);
    end

    report;
  end

endmodule
