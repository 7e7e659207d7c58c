// Testbench of phases: no overlap, delayed copies, dead time, one step per period, INV changes
`timescale 1ns / 1ps

module phases_tb;

  `include "check.vh"

  // variants: high time, delay, dead time in fast cycles
  localparam integer VARIANTS = 5;

  function automatic integer width_of(input integer n);
    case (n)
      0: width_of = 6;
      1: width_of = 4;
      2: width_of = 2;
      3: width_of = 5;
      default: width_of = 2;
    endcase
  endfunction

  function automatic integer delay_of(input integer n);
    case (n)
      1: delay_of = 2;
      3: delay_of = 3;
      default: delay_of = 1;
    endcase
  endfunction

  function automatic integer dead_of(input integer n);
    case (n)
      1: dead_of = 3;
      2: dead_of = 2;
      3: dead_of = 4;
      default: dead_of = 1;
    endcase
  endfunction

  localparam integer GROUP_A = 0;
  localparam integer GROUP_B = 1;

  reg clock = 1'b0;
  always #5 clock = ~clock;

  reg reset = 1'b1;

  genvar n;
  for (n = 0; n < VARIANTS; n = n + 1) begin : variant
    localparam integer WIDTH = width_of(n);
    localparam integer DELAY = delay_of(n);
    localparam integer DEAD = dead_of(n);
    localparam integer PERIOD = 2 * (WIDTH + DELAY + DEAD);

    wire a, b, ad, bd, step;

    phases #(.WIDTH(WIDTH), .DELAY(DELAY), .DEAD(DEAD)) dut (
        .clock(clock),
        .reset(reset),
        .a(a),
        .b(b),
        .ad(ad),
        .bd(bd),
        .step(step)
    );

    reg sampled_reset;
    reg last_a = 1'b0, last_b = 1'b0;
    reg [7:0] a_history = 8'd0, b_history = 8'd0;
    integer first = 1;
    integer last_group = GROUP_B;
    integer a_run = 0, b_run = 0, low_run = 0, since_a = 0, steps_in_period = 0, periods = 0;
    integer overlaps = 0, delay_errors = 0, width_errors = 0, gap_errors = 0;
    integer order_errors = 0, period_errors = 0, step_errors = 0, reset_errors = 0;
    string name;

    initial name = $sformatf("WIDTH=%0d DELAY=%0d DEAD=%0d", WIDTH, DELAY, DEAD);

    always @(posedge clock) begin
      sampled_reset = reset;
      #1;

      if (sampled_reset) begin
        if (a || b || ad || bd || step) begin
          reset_errors = reset_errors + 1;
          $display("%s: a phase is high in reset", name);
        end
        first = 1;
        last_group = GROUP_B;
        a_run = 0;
        b_run = 0;
        low_run = 0;
        steps_in_period = 0;
      end else begin
        // overlap
        if ((a && b) || (ad && bd) || ((a || ad) && (b || bd))) begin
          if (overlaps == 0)
            $display("%s: overlap a=%b ad=%b b=%b bd=%b", name, a, ad, b, bd);
          overlaps = overlaps + 1;
        end

        // delayed copies
        if (ad !== a_history[DELAY-1] || bd !== b_history[DELAY-1]) begin
          if (delay_errors == 0)
            $display("%s: delayed copy off, ad=%b bd=%b", name, ad, bd);
          delay_errors = delay_errors + 1;
        end

        // high times
        if (a) begin
          a_run = a_run + 1;
        end else if (a_run != 0) begin
          if (a_run != WIDTH) width_errors = width_errors + 1;
          a_run = 0;
        end
        if (b) begin
          b_run = b_run + 1;
        end else if (b_run != 0) begin
          if (b_run != WIDTH) width_errors = width_errors + 1;
          b_run = 0;
        end

        // order, dead time and period at each rising phase
        if (a && !last_a) begin
          if (!first && low_run != DEAD) gap_errors = gap_errors + 1;
          if (!first && since_a != PERIOD) period_errors = period_errors + 1;
          if (!first && steps_in_period != 1) step_errors = step_errors + 1;
          if (last_group != GROUP_B) order_errors = order_errors + 1;
          last_group = GROUP_A;
          first = 0;
          since_a = 0;
          steps_in_period = 0;
          periods = periods + 1;
        end
        if (b && !last_b) begin
          if (low_run != DEAD) gap_errors = gap_errors + 1;
          if (last_group != GROUP_A) order_errors = order_errors + 1;
          last_group = GROUP_B;
        end

        // step only in the gap after Bd
        if (step) begin
          if (a || b || ad || bd || last_group != GROUP_B) begin
            if (step_errors == 0)
              $display("%s: step outside the gap after Bd", name);
            step_errors = step_errors + 1;
          end
          steps_in_period = steps_in_period + 1;
        end

        low_run = (a || b || ad || bd) ? 0 : low_run + 1;
        since_a = since_a + 1;
      end

      last_a = a;
      last_b = b;
      a_history = {a_history[6:0], a};
      b_history = {b_history[6:0], b};
    end
  end

  // INV from S3 at L0 = 1 through invswap, on the default phases
  wire inv, swap, swap_n, switch_ad, switch_bd;
  wire [3:0] index;

  fractal #(.M(3), .L0(1)) sequence_generator (
      .clock(~clock),
      .clear(reset),
      .step(variant[0].step),
      .inv(inv),
      .index(index)
  );

  invswap exchange (
      .inv(inv),
      .ad(variant[0].ad),
      .bd(variant[0].bd),
      .swap(swap),
      .swap_n(swap_n),
      .switch_ad(switch_ad),
      .switch_bd(switch_bd)
  );

  wire all_low = !(variant[0].a || variant[0].b || variant[0].ad || variant[0].bd);
  reg last_inv = 1'b0, last_all_low = 1'b1;
  integer inv_changes = 0, switch_overlaps = 0, switch_width_errors = 0, inv_outside_gap = 0;
  integer ad_run = 0, bd_run = 0;

  // Both edges are sampled because INV moves on the falling edge and the phases on the rising one.
  always @(clock) begin
    #1;
    if (reset) begin
      ad_run = 0;
      bd_run = 0;
    end else begin
      if (switch_ad && switch_bd) switch_overlaps = switch_overlaps + 1;

      if (switch_ad) begin
        ad_run = ad_run + 1;
      end else if (ad_run != 0) begin
        if (ad_run != 2 * variant[0].WIDTH) switch_width_errors = switch_width_errors + 1;
        ad_run = 0;
      end
      if (switch_bd) begin
        bd_run = bd_run + 1;
      end else if (bd_run != 0) begin
        if (bd_run != 2 * variant[0].WIDTH) switch_width_errors = switch_width_errors + 1;
        bd_run = 0;
      end

      if (inv !== last_inv) begin
        inv_changes = inv_changes + 1;
        if (!(all_low && last_all_low)) inv_outside_gap = inv_outside_gap + 1;
      end
    end
    last_inv = inv;
    last_all_low = all_low;
  end

  task automatic report_variant(input integer overlaps, input integer delay_errors, input integer width_errors,
                                input integer gap_errors, input integer order_errors, input integer period_errors,
                                input integer step_errors, input integer reset_errors, input integer periods,
                                input string name);
    check(periods >= 100, $sformatf("%s: %0d periods seen", name, periods));
    check(overlaps == 0, $sformatf("%s: %0d samples with A and B, or Ad and Bd, high together", name, overlaps));
    check(delay_errors == 0, $sformatf("%s: %0d samples where Ad or Bd is not its phase delayed", name, delay_errors));
    check(width_errors == 0, $sformatf("%s: %0d phases of the wrong length", name, width_errors));
    check(gap_errors == 0, $sformatf("%s: %0d gaps of the wrong length", name, gap_errors));
    check(order_errors == 0, $sformatf("%s: %0d phases out of order", name, order_errors));
    check(period_errors == 0, $sformatf("%s: %0d periods of the wrong length", name, period_errors));
    check(step_errors == 0, $sformatf("%s: %0d step errors", name, step_errors));
    check(reset_errors == 0, $sformatf("%s: %0d phases high in reset", name, reset_errors));
  endtask

  initial begin
    repeat (3) @(negedge clock);
    reset = 1'b0;
    repeat (2500) @(negedge clock);

    // reset in mid-period, then run again
    repeat (7) @(negedge clock);
    reset = 1'b1;
    repeat (3) @(negedge clock);
    reset = 1'b0;
    repeat (500) @(negedge clock);

    report_variant(variant[0].overlaps, variant[0].delay_errors, variant[0].width_errors, variant[0].gap_errors,
                   variant[0].order_errors, variant[0].period_errors, variant[0].step_errors,
                   variant[0].reset_errors, variant[0].periods, variant[0].name);
    report_variant(variant[1].overlaps, variant[1].delay_errors, variant[1].width_errors, variant[1].gap_errors,
                   variant[1].order_errors, variant[1].period_errors, variant[1].step_errors,
                   variant[1].reset_errors, variant[1].periods, variant[1].name);
    report_variant(variant[2].overlaps, variant[2].delay_errors, variant[2].width_errors, variant[2].gap_errors,
                   variant[2].order_errors, variant[2].period_errors, variant[2].step_errors,
                   variant[2].reset_errors, variant[2].periods, variant[2].name);
    report_variant(variant[3].overlaps, variant[3].delay_errors, variant[3].width_errors, variant[3].gap_errors,
                   variant[3].order_errors, variant[3].period_errors, variant[3].step_errors,
                   variant[3].reset_errors, variant[3].periods, variant[3].name);
    report_variant(variant[4].overlaps, variant[4].delay_errors, variant[4].width_errors, variant[4].gap_errors,
                   variant[4].order_errors, variant[4].period_errors, variant[4].step_errors,
                   variant[4].reset_errors, variant[4].periods, variant[4].name);

    check(inv_changes >= 100, $sformatf("S3 at L0=1 changed INV %0d times", inv_changes));
    check(inv_outside_gap == 0, $sformatf("%0d INV changes outside the all-low gap", inv_outside_gap));
    check(switch_overlaps == 0, $sformatf("%0d samples with both exchanged input phases high", switch_overlaps));
    check(switch_width_errors == 0, $sformatf("%0d exchanged input phases cut short", switch_width_errors));
    report();
  end

endmodule
