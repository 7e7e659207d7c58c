// Joint testbench of phases, fractal, rotate3 and invswap: INV and the capacitor roles move only in the all-low gap
`timescale 1ns / 1ps

module control_tb;

  `include "check.vh"

  parameter integer L0 = 64;
  parameter integer PERIODS = 2048;
  parameter integer CONVERSIONS = 2;

  reg clock = 1'b0;
  always #5 clock = ~clock;

  reg reset = 1'b1;

  // design under test
  wire a, b, ad, bd, step;
  wire inv, swap, swap_n, switch_ad, switch_bd, switch_dac;
  wire [3:0] index;
  wire [2:0] vin_select, vdac_select;
  wire clear;

  phases phase_generator (
      .clock(clock),
      .reset(reset),
      .a(a),
      .b(b),
      .ad(ad),
      .bd(bd),
      .step(step)
  );

  wire sequence_clock = ~clock;
  wire sequence_step = step;

  fractal #(.L0(L0)) sequence_generator (
      .clock(sequence_clock),
      .clear(clear),
      .step(sequence_step),
      .inv(inv),
      .index(index)
  );

  rotate3 capacitor_roles (
      .clock(~clock),
      .clear(clear),
      .step(step),
      .vin_select(vin_select),
      .vdac_select(vdac_select)
  );

  invswap exchange (
      .inv(inv),
      .ad(ad),
      .bd(bd),
      .swap(swap),
      .swap_n(swap_n),
      .switch_ad(switch_ad),
      .switch_bd(switch_bd),
      .switch_dac(switch_dac)
  );

  // conversion control, a new conversion starts at the step that ends the last period
  reg [15:0] period_count = 16'd0;
  integer conversions_done = 0;
  wire restart = step && period_count == PERIODS - 1;
  assign clear = reset || restart;

  always @(negedge clock) begin
    if (clear)
      period_count <= 16'd0;
    else if (step)
      period_count <= period_count + 1'b1;
    if (restart)
      conversions_done <= conversions_done + 1;
  end

  `include "s3_reference.vh"

  // INV at the moment it changes
  integer inv_changes = 0, changes_in_phase = 0;
  always @(inv) begin
    if ($time > 0 && !reset) begin
      inv_changes = inv_changes + 1;
      if (a || b || ad || bd) begin
        if (changes_in_phase == 0)
          $display("INV changed with a=%b ad=%b b=%b bd=%b at %0t", a, ad, b, bd, $time);
        changes_in_phase = changes_in_phase + 1;
      end
    end
  end

  // Sampled after both edges, because the phases move on the rising edge and INV on the falling one.
  // A change passes only if all four phases are low in the samples before and after it.
  wire all_low = !(a || b || ad || bd);
  reg last_inv = 1'b0, last_all_low = 1'b1;
  reg [2:0] last_vin_select = 3'b011;
  integer inv_outside_gap = 0, roles_outside_gap = 0, switch_overlaps = 0, switch_width_errors = 0;
  integer switch_ad_run = 0, switch_bd_run = 0, switch_dac_run = 0, samples = 0;

  always @(clock) begin
    #1;
    if (!reset) begin
      samples = samples + 1;
      if (inv !== last_inv && !(all_low && last_all_low)) begin
        if (inv_outside_gap == 0)
          $display("INV changed between samples with phases low %b then %b at %0t", last_all_low, all_low, $time);
        inv_outside_gap = inv_outside_gap + 1;
      end
      if (vin_select !== last_vin_select && !(all_low && last_all_low))
        roles_outside_gap = roles_outside_gap + 1;

      // exchanged input and DAC phases
      if (switch_ad && (switch_bd || switch_dac)) switch_overlaps = switch_overlaps + 1;
      if (switch_ad) begin
        switch_ad_run = switch_ad_run + 1;
      end else if (switch_ad_run != 0) begin
        if (switch_ad_run != 2 * phase_generator.WIDTH) switch_width_errors = switch_width_errors + 1;
        switch_ad_run = 0;
      end
      if (switch_bd) begin
        switch_bd_run = switch_bd_run + 1;
      end else if (switch_bd_run != 0) begin
        if (switch_bd_run != 2 * phase_generator.WIDTH) switch_width_errors = switch_width_errors + 1;
        switch_bd_run = 0;
      end
      if (switch_dac) begin
        switch_dac_run = switch_dac_run + 1;
      end else if (switch_dac_run != 0) begin
        if (switch_dac_run != 2 * phase_generator.WIDTH) switch_width_errors = switch_width_errors + 1;
        switch_dac_run = 0;
      end
    end
    last_inv = inv;
    last_all_low = all_low;
    last_vin_select = vin_select;
  end

  // one sample per period at the rise of A
  reg last_a = 1'b0;
  reg expected, last_expected = 1'b0;
  integer period = 0, periods_total = 0, expected_changes = 0;
  integer sequence_errors = 0, swap_errors = 0, dac_errors = 0, residue_errors = 0, residue_checks = 0;
  integer v1 = 0, v2 = 0, v3 = 0;

  always @(posedge clock) begin
    #2;
    if (a && !last_a) begin
      if (periods_total > 0 && period == PERIODS) begin
        period = 0;
        v1 = 0;
        v2 = 0;
        v3 = 0;
      end

      expected = reference[(period / L0) % 8];
      if (periods_total > 0 && expected !== last_expected)
        expected_changes = expected_changes + 1;
      if (inv !== expected) begin
        if (sequence_errors == 0)
          $display("period %0d reads INV=%b, S3 has %b", period, inv, expected);
        sequence_errors = sequence_errors + 1;
      end
      if (swap !== inv || swap_n !== !inv) swap_errors = swap_errors + 1;

      // unit offset through three delay-free integrators
      v1 = v1 + (inv ? -1 : 1);
      v2 = v2 + v1;
      v3 = v3 + v2;
      period = period + 1;
      periods_total = periods_total + 1;
      if (period % (8 * L0) == 0) begin
        residue_checks = residue_checks + 1;
        if (v1 != 0 || v2 != 0 || v3 != 0) begin
          $display("after %0d periods v1=%0d v2=%0d v3=%0d", period, v1, v2, v3);
          residue_errors = residue_errors + 1;
        end
      end
      last_expected = expected;
    end

    // Ad and Bd follow INV inside the phases
    if (ad && (inv ? switch_ad || !switch_bd : !switch_ad || switch_bd)) swap_errors = swap_errors + 1;
    if (bd && (inv ? !switch_ad || switch_bd : switch_ad || !switch_bd)) swap_errors = swap_errors + 1;
    if (switch_dac !== (inv ? ad : bd)) dac_errors = dac_errors + 1;
    last_a = a;
  end

  initial begin
    repeat (3) @(negedge clock);
    #2;
    reset = 1'b0;
    while (conversions_done < CONVERSIONS) @(negedge clock);
    repeat (2 * 16) @(negedge clock);

    check(periods_total >= CONVERSIONS * PERIODS,
          $sformatf("%0d periods in %0d conversions of %0d", periods_total, CONVERSIONS, PERIODS));
    check(inv_changes > 0 && samples > 0, $sformatf("INV changed %0d times in %0d samples", inv_changes, samples));
    check(changes_in_phase == 0, $sformatf("%0d INV changes while A, B, Ad or Bd was high", changes_in_phase));
    check(inv_outside_gap == 0, $sformatf("%0d INV changes outside the all-low gap", inv_outside_gap));
    check(inv_changes == expected_changes,
          $sformatf("INV changed %0d times, S3 and the restarts need %0d", inv_changes, expected_changes));
    check(sequence_errors == 0, $sformatf("%0d periods where INV is not S3 at L0=%0d", sequence_errors, L0));
    check(swap_errors == 0, $sformatf("%0d samples where the swap outputs do not follow INV", swap_errors));
    check(dac_errors == 0, $sformatf("%0d samples where the DAC phase is not Bd with INV low and Ad with INV high",
                                     dac_errors));
    check(switch_overlaps == 0,
          $sformatf("%0d samples with the exchanged input phase high together with another", switch_overlaps));
    check(switch_width_errors == 0, $sformatf("%0d exchanged input or DAC phases cut short", switch_width_errors));
    check(roles_outside_gap == 0, $sformatf("%0d capacitor role changes outside the all-low gap", roles_outside_gap));
    check(residue_checks > 0 && residue_errors == 0,
          $sformatf("offset residue left in %0d of %0d checks at multiples of 8 x L0", residue_errors, residue_checks));
    report();
  end

endmodule
