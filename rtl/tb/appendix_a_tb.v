// Appendix A: a unit offset through three delay-free integrators with the sign set by fractal, run with vvp -N
`timescale 1ns / 1ps

module appendix_a_tb;

  localparam integer PERIODS = 2048;
  localparam integer VARIANTS = 3;

  function automatic integer hold_of(input integer n);
    case (n)
      0: hold_of = 1;
      1: hold_of = 4;
      default: hold_of = 64;
    endcase
  endfunction

  reg clock = 1'b0;
  always #5 clock = ~clock;

  reg clear = 1'b1;

  `include "check.vh"

  // One generator per hold length, left at its default order. The offset must cancel at every
  // integrator output after each multiple of 8 L0 periods, which S3 gives and S2 does not.
  genvar n;
  for (n = 0; n < VARIANTS; n = n + 1) begin : variant
    localparam integer HOLD = hold_of(n);
    localparam integer SPAN = 8 * HOLD;

    wire inv;
    wire [3:0] index;

    fractal #(.L0(HOLD)) generator (
        .clock(clock),
        .clear(clear),
        .step(1'b1),
        .inv(inv),
        .index(index)
    );

    integer periods = 0;
    integer v1 = 0, v2 = 0, v3 = 0;

    // inv is read ahead of the edge that steps the generator, so each period takes its own sign
    always @(posedge clock) begin
      if (clear) begin
        periods = 0;
        v1 = 0;
        v2 = 0;
        v3 = 0;
      end else if (periods < PERIODS) begin
        v1 = v1 + (inv ? -1 : 1);
        v2 = v2 + v1;
        v3 = v3 + v2;
        periods = periods + 1;

        // equation (6), the first four periods at L0 = 1
        if (HOLD == 1 && periods <= 4) begin
          check(v1 == (periods == 1 ? 1 : periods == 3 ? -1 : 0),
                $sformatf("L0=1 period %0d: v1 = %0d", periods, v1));
          check(v2 == (periods <= 2 ? 1 : 0), $sformatf("L0=1 period %0d: v2 = %0d", periods, v2));
        end

        if (periods % SPAN == 0) begin
          check(v1 == 0, $sformatf("L0=%0d period %0d: v1 = %0d", HOLD, periods, v1));
          check(v2 == 0, $sformatf("L0=%0d period %0d: v2 = %0d", HOLD, periods, v2));
          check(v3 == 0, $sformatf("L0=%0d period %0d: v3 = %0d", HOLD, periods, v3));
        end
      end
    end
  end

  initial begin
    repeat (2) @(negedge clock);
    clear = 1'b0;
    wait (variant[0].periods == PERIODS && variant[1].periods == PERIODS && variant[2].periods == PERIODS);
    @(negedge clock);

    report;
  end

endmodule
