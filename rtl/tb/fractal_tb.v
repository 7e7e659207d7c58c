// Testbench of fractal: S1, S2 and S3 against the concatenation rule, holds, offset cancellation
`timescale 1ns / 1ps

module fractal_tb;

  `include "check.vh"

  // variants: order, hold length, random step
  localparam integer VARIANTS = 10;

  function automatic integer order_of(input integer n);
    case (n)
      0, 3: order_of = 1;
      1, 4, 9: order_of = 2;
      default: order_of = 3;
    endcase
  endfunction

  function automatic integer hold_of(input integer n);
    case (n)
      0, 1, 2: hold_of = 1;
      3, 4, 5, 6: hold_of = 4;
      default: hold_of = 64;
    endcase
  endfunction

  function automatic integer random_step_of(input integer n);
    random_step_of = (n == 6 || n == 7);
  endfunction

  function automatic string written_as(input integer order);
    case (order)
      1: written_as = "+-";
      2: written_as = "+--+";
      default: written_as = "+--+-++-";
    endcase
  endfunction

  reg clock = 1'b0;
  always #5 clock = ~clock;

  reg clear = 1'b1;
  reg random_step = 1'b0;
  integer seed = 11;

  `include "s3_reference.vh"

  genvar n;
  for (n = 0; n < VARIANTS; n = n + 1) begin : variant
    localparam integer ORDER = order_of(n);
    localparam integer HOLD = hold_of(n);
    localparam integer RANDOM = random_step_of(n);
    localparam integer SPAN = 1 << ORDER;

    wire step = RANDOM ? random_step : 1'b1;
    wire inv;
    wire [3:0] index;

    fractal #(.M(ORDER), .L0(HOLD)) dut (
        .clock(clock),
        .clear(clear),
        .step(step),
        .inv(inv),
        .index(index)
    );

    reg sampled_clear, sampled_step, last_inv;
    integer steps = 0;
    integer periods = 0;
    integer run = 0;
    integer mismatches = 0;
    integer bad_runs = 0;
    integer runs = 0;
    integer v1 = 0, v2 = 0, v3 = 0;
    string signs = "";
    string name;

    initial name = $sformatf("S%0d L0=%0d%s", ORDER, HOLD, RANDOM ? " random step" : "");

    always @(posedge clock) begin
      sampled_clear = clear;
      sampled_step = step;
      #1;

      if (sampled_clear) begin
        steps = 0;
        periods = 0;
        run = 1;
        v1 = 0;
        v2 = 0;
        v3 = 0;
        if (inv !== 1'b0 || index !== 4'd0) begin
          mismatches = mismatches + 1;
          $display("%s: clear left inv=%b index=%0d", name, inv, index);
        end
      end else begin
        if (sampled_step)
          steps = steps + 1;
        if (inv !== reference[(steps / HOLD) % SPAN] || index !== 4'((steps / HOLD) % 16)) begin
          if (mismatches == 0)
            $display("%s: step %0d reads inv=%b index=%0d", name, steps, inv, index);
          mismatches = mismatches + 1;
        end

        // sign runs last L0, or 2 x L0 where S2 and S3 repeat a sign
        if (sampled_step) begin
          if (inv === last_inv) begin
            run = run + 1;
          end else begin
            runs = runs + 1;
            if (!(run == HOLD || (ORDER > 1 && run == 2 * HOLD))) begin
              bad_runs = bad_runs + 1;
              $display("%s: a sign held for %0d steps", name, run);
            end
            run = 1;
          end
        end
      end
      last_inv = inv;

      // first sequence, one sign per element
      if ((sampled_clear || sampled_step) && steps % HOLD == 0 && steps / HOLD < SPAN && signs.len() == steps / HOLD)
        signs = {signs, inv ? "-" : "+"};

      // unit offset through delay-free integrators, one sample per period
      if (!RANDOM) begin
        v1 = v1 + (inv ? -1 : 1);
        v2 = v2 + v1;
        v3 = v3 + v2;
        periods = periods + 1;
      end
    end
  end

  // offset cancellation after every 2^m x L0 periods
  integer multiple;
  task automatic check_cancelled(input integer periods_done);
    check(variant[8].v1 == 0 && variant[8].v2 == 0 && variant[8].v3 == 0,
          $sformatf("S3 L0=64 after %0d periods: v1=%0d v2=%0d v3=%0d", periods_done,
                    variant[8].v1, variant[8].v2, variant[8].v3));
    check(variant[9].v1 == 0 && variant[9].v2 == 0,
          $sformatf("S2 L0=64 after %0d periods: v1=%0d v2=%0d", periods_done, variant[9].v1, variant[9].v2));
  endtask

  // Every step-per-clock variant has run the same number of periods, so variant 1 counts for all.
  task automatic wait_periods(input integer count);
    while (variant[1].periods < count) begin
      @(posedge clock);
      #2;
    end
  endtask

  initial begin
    repeat (2) @(negedge clock);
    clear = 1'b0;

    // Appendix A, S2 at L0 = 1: v1 = 1, 0, -1, 0 and v2 = 1, 1, 0, 0
    wait_periods(1);
    check(variant[1].v1 == 1 && variant[1].v2 == 1, "S2 period 1: v1 = 1, v2 = 1");
    wait_periods(2);
    check(variant[1].v1 == 0 && variant[1].v2 == 1, "S2 period 2: v1 = 0, v2 = 1");
    wait_periods(3);
    check(variant[1].v1 == -1 && variant[1].v2 == 0, "S2 period 3: v1 = -1, v2 = 0");
    wait_periods(4);
    check(variant[1].v1 == 0 && variant[1].v2 == 0, "S2 period 4: v1 = 0, v2 = 0");
    check(variant[0].v2 == 2, $sformatf("S1 leaves v2 = 2 after 4 periods, reads %0d", variant[0].v2));

    // one conversion of 2048 periods at L0 = 64
    for (multiple = 1; multiple <= 4; multiple = multiple + 1) begin
      wait_periods(512 * multiple);
      check_cancelled(512 * multiple);
    end
    check(variant[9].v3 != 0, $sformatf("S2 leaves a residue at the third integrator, v3 = %0d", variant[9].v3));

    // restart in mid-sequence and run every short variant twice through
    @(negedge clock);
    clear = 1'b1;
    @(negedge clock);
    clear = 1'b0;
    repeat (200) @(negedge clock);
    report_variants();
    report();
  end

  always @(negedge clock)
    random_step <= $random(seed);

  task automatic report_variants;
    check(variant[0].mismatches == 0 && variant[0].runs > 0, "S1 L0=1 sequence");
    check(variant[1].mismatches == 0 && variant[1].runs > 0, "S2 L0=1 sequence");
    check(variant[2].mismatches == 0 && variant[2].runs > 0, "S3 L0=1 sequence");
    check(variant[3].mismatches == 0 && variant[3].runs > 0, "S1 L0=4 sequence");
    check(variant[4].mismatches == 0 && variant[4].runs > 0, "S2 L0=4 sequence");
    check(variant[5].mismatches == 0 && variant[5].runs > 0, "S3 L0=4 sequence");
    check(variant[6].mismatches == 0 && variant[6].runs > 0, "S3 L0=4 random step sequence");
    check(variant[7].mismatches == 0 && variant[7].runs > 0, "S3 L0=64 random step sequence");
    check(variant[8].mismatches == 0 && variant[8].runs > 0, "S3 L0=64 sequence");
    check(variant[9].mismatches == 0 && variant[9].runs > 0, "S2 L0=64 sequence");

    check(variant[0].bad_runs == 0, "S1 L0=1 holds");
    check(variant[1].bad_runs == 0, "S2 L0=1 holds");
    check(variant[2].bad_runs == 0, "S3 L0=1 holds");
    check(variant[3].bad_runs == 0, "S1 L0=4 holds each sign for 4 periods");
    check(variant[4].bad_runs == 0, "S2 L0=4 holds each sign for 4 periods");
    check(variant[5].bad_runs == 0, "S3 L0=4 holds each sign for 4 periods");
    check(variant[6].bad_runs == 0, "S3 L0=4 holds each sign for 4 steps");
    check(variant[8].bad_runs == 0, "S3 L0=64 holds each sign for 64 periods");

    check(variant[0].signs == written_as(1), $sformatf("S1 L0=1 reads %s", variant[0].signs));
    check(variant[1].signs == written_as(2), $sformatf("S2 L0=1 reads %s", variant[1].signs));
    check(variant[2].signs == written_as(3), $sformatf("S3 L0=1 reads %s", variant[2].signs));
    check(variant[3].signs == written_as(1), $sformatf("S1 L0=4 reads %s", variant[3].signs));
    check(variant[4].signs == written_as(2), $sformatf("S2 L0=4 reads %s", variant[4].signs));
    check(variant[5].signs == written_as(3), $sformatf("S3 L0=4 reads %s", variant[5].signs));
    check(variant[6].signs == written_as(3), $sformatf("S3 L0=4 random step reads %s", variant[6].signs));
    check(variant[8].signs == written_as(3), $sformatf("S3 L0=64 reads %s", variant[8].signs));
  endtask

endmodule
