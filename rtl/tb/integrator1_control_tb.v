// Testbench of integrator1_control: switch enables of the first integrator over two rounds of S3
`timescale 1ns / 1ps

module integrator1_control_tb;

  `include "check.vh"

  parameter integer L0 = 4;
  parameter integer PERIODS = 64;

  localparam integer CYCLE = 10;

  reg clock = 1'b0;
  always #(CYCLE / 2) clock = ~clock;

  reg reset = 1'b1;

  // design under test
  wire a, a_n, b, b_n, straight, straight_n, crossed, crossed_n, rst, rst_n, inv, step, sel0, sel1, sel2;
  wire straight_out, straight_out_n, crossed_out, crossed_out_n;
  wire in0, in0_n, in1, in1_n, in2, in2_n;
  wire cm0, cm0_n, cm1, cm1_n, cm2, cm2_n;
  wire dac0, dac0_n, dac1, dac1_n, dac2, dac2_n;

  integrator1_control #(.L0(L0)) dut (
      .clock(clock),
      .reset(reset),
      .a(a),
      .a_n(a_n),
      .b(b),
      .b_n(b_n),
      .in0(in0),
      .in0_n(in0_n),
      .in1(in1),
      .in1_n(in1_n),
      .in2(in2),
      .in2_n(in2_n),
      .cm0(cm0),
      .cm0_n(cm0_n),
      .cm1(cm1),
      .cm1_n(cm1_n),
      .cm2(cm2),
      .cm2_n(cm2_n),
      .dac0(dac0),
      .dac0_n(dac0_n),
      .dac1(dac1),
      .dac1_n(dac1_n),
      .dac2(dac2),
      .dac2_n(dac2_n),
      .straight(straight),
      .straight_n(straight_n),
      .crossed(crossed),
      .crossed_n(crossed_n),
      .straight_out(straight_out),
      .straight_out_n(straight_out_n),
      .crossed_out(crossed_out),
      .crossed_out_n(crossed_out_n),
      .rst(rst),
      .rst_n(rst_n),
      .inv(inv),
      .step(step),
      .sel0(sel0),
      .sel1(sel1),
      .sel2(sel2)
  );

  wire ad = dut.ad;
  wire bd = dut.bd;
  wire all_low = !(a || b || ad || bd);
  wire [2:0] select = {sel2, sel1, sel0};
  wire [2:0] input_plates = {in2, in1, in0};
  wire [2:0] common_plates = {cm2, cm1, cm0};
  wire [2:0] dac_plates = {dac2, dac1, dac0};
  wire [16:0] enables = {a, b, in2, in1, in0, cm2, cm1, cm0, dac2, dac1, dac0, straight, crossed, straight_out,
                         crossed_out, rst, step};
  wire [16:0] complements = {a_n, b_n, in2_n, in1_n, in0_n, cm2_n, cm1_n, cm0_n, dac2_n, dac1_n, dac0_n,
                             straight_n, crossed_n, straight_out_n, crossed_out_n, rst_n, 1'b0};

  reg running = 1'b0;

  // Sampled after both edges, because the phases move on the rising edge and INV, the selects and
  // the terminal swap on the falling one. A move passes only if all four phases are low before and after it.
  reg last_inv = 1'b0, last_all_low = 1'b1, last_straight = 1'b1, last_crossed = 1'b0;
  reg last_straight_out = 1'b1, last_crossed_out = 1'b0;
  reg [2:0] last_select = 3'b011;
  integer samples = 0, inv_outside_gap = 0, select_outside_gap = 0, swap_outside_gap = 0;
  integer plate_conflicts = 0, input_phase_errors = 0, dac_phase_errors = 0, input_share_errors = 0;
  integer phase_overlaps = 0, swap_overlaps = 0, swap_errors = 0, complement_errors = 0, reset_errors = 0;
  integer select_errors = 0, output_side_errors = 0;
  integer k;

  always @(clock) begin
    #1;
    if (running) begin
      samples = samples + 1;
      if (inv !== last_inv && !(all_low && last_all_low)) begin
        if (inv_outside_gap == 0)
          $display("INV changed between samples with phases low %b then %b at %0t", last_all_low, all_low, $time);
        inv_outside_gap = inv_outside_gap + 1;
      end
      if (select !== last_select && !(all_low && last_all_low))
        select_outside_gap = select_outside_gap + 1;
      if ((straight !== last_straight || crossed !== last_crossed || straight_out !== last_straight_out ||
           crossed_out !== last_crossed_out) && !(all_low && last_all_low))
        swap_outside_gap = swap_outside_gap + 1;

      // bottom plates of each capacitor
      for (k = 0; k < 3; k = k + 1)
        if (input_plates[k] + common_plates[k] + dac_plates[k] > 1) plate_conflicts = plate_conflicts + 1;
      if ((input_plates | common_plates) !== {3{inv ? bd : ad}}) input_phase_errors = input_phase_errors + 1;
      if (dac_plates !== {3{inv ? ad : bd}}) dac_phase_errors = dac_phase_errors + 1;
      if ((ad || bd) && (input_plates | common_plates) !== 3'b000 && input_plates !== select)
        input_share_errors = input_share_errors + 1;
      if (select !== 3'b011 && select !== 3'b110 && select !== 3'b101) select_errors = select_errors + 1;

      if ((a && b) || (ad && bd)) phase_overlaps = phase_overlaps + 1;
      if (straight && crossed) swap_overlaps = swap_overlaps + 1;
      if (straight_out && crossed_out) swap_overlaps = swap_overlaps + 1;
      // the output side is closed whenever the summing-node side of the same connection is
      if ((straight && !straight_out) || (crossed && !crossed_out)) output_side_errors = output_side_errors + 1;
      if ((straight || crossed) && (straight !== !inv || crossed !== inv)) swap_errors = swap_errors + 1;
      if ((enables ^ complements) !== 17'h1ffff && (enables ^ complements) !== 17'h1fffe)
        complement_errors = complement_errors + 1;
      if (rst !== 1'b0) reset_errors = reset_errors + 1;
    end
    if (reset && rst !== 1'b1 && $time > CYCLE) reset_errors = reset_errors + 1;
    last_inv = inv;
    last_all_low = all_low;
    last_straight = straight;
    last_crossed = crossed;
    last_straight_out = straight_out;
    last_crossed_out = crossed_out;
    last_select = select;
  end

  // break before make of the terminal swap, timed
  realtime break_start = 0;
  reg was_crossed = 1'b0;
  integer breaks = 0, break_errors = 0, inv_changes = 0;

  always @(inv)
    if (running) inv_changes = inv_changes + 1;

  always @(straight or crossed) begin
    if (running && !straight && !crossed) begin
      break_start = $realtime;
    end else if (running && break_start > 0) begin
      breaks = breaks + 1;
      if ($realtime - break_start != CYCLE || crossed === was_crossed) begin
        if (break_errors == 0)
          $display("terminal swap open for %0.1f ns from %0.1f ns, crossed %b then %b", $realtime - break_start,
                   break_start, was_crossed, crossed);
        break_errors = break_errors + 1;
      end
      break_start = 0;
    end
    if (straight || crossed) was_crossed = crossed;
  end

  // the output side opens half a fast cycle after the summing-node side of the same connection
  realtime straight_open = 0, crossed_open = 0;
  integer late_openings = 0, late_errors = 0;

  always @(negedge straight) straight_open = $realtime;
  always @(negedge crossed) crossed_open = $realtime;

  task late_opening(input realtime opened, input [8*8-1:0] name);
    if (running) begin
      late_openings = late_openings + 1;
      if ($realtime - opened != CYCLE / 2) begin
        if (late_errors == 0)
          $display("output side of %0s opened at %0.1f ns, its summing-node side at %0.1f ns", name, $realtime, opened);
        late_errors = late_errors + 1;
      end
    end
  endtask

  always @(negedge straight_out) late_opening(straight_open, "straight");
  always @(negedge crossed_out) late_opening(crossed_open, "crossed");

  // enables move at most twice per period, so none of them glitches
  reg [16:0] last_enables = 17'd0;
  integer moves [0:16];
  integer extra_moves = 0;
  initial for (k = 0; k < 17; k = k + 1) moves[k] = 0;

  always @(enables) begin
    if (running)
      for (k = 0; k < 17; k = k + 1)
        if (enables[k] !== last_enables[k]) moves[k] = moves[k] + 1;
    last_enables = enables;
  end

  // one sample per period at the rise of A
  `include "s3_reference.vh"

  reg last_a = 1'b0;
  reg [2:0] seen = 3'b000;
  integer period = 0, sequence_errors = 0, rotation_errors = 0, j;
  reg [2:0] expected_select = 3'b011;

  always @(posedge clock) begin
    #2;
    if (running && a && !last_a) begin
      if (inv !== reference[(period / L0) % 8]) begin
        if (sequence_errors == 0)
          $display("period %0d reads INV=%b, S3 has %b", period, inv, reference[(period / L0) % 8]);
        sequence_errors = sequence_errors + 1;
      end
      if (select !== expected_select) rotation_errors = rotation_errors + 1;
      if (select == 3'b011) seen[0] = 1'b1;
      if (select == 3'b110) seen[1] = 1'b1;
      if (select == 3'b101) seen[2] = 1'b1;
      expected_select = {expected_select[1:0], expected_select[2]};

      for (j = 0; j < 17; j = j + 1) begin
        if (moves[j] > 2) extra_moves = extra_moves + 1;
        moves[j] = 0;
      end
      period = period + 1;
    end
    last_a = a;
  end

  initial begin
    repeat (4) @(negedge clock);
    #2;
    reset = 1'b0;
    @(posedge clock);
    #1;
    running = 1'b1;
    while (period < PERIODS) @(negedge clock);
    repeat (2 * CYCLE) @(negedge clock);

    check(period >= PERIODS && samples > 0, $sformatf("%0d periods in %0d samples", period, samples));
    check(sequence_errors == 0, $sformatf("%0d periods where INV is not S3 at L0=%0d", sequence_errors, L0));
    check(inv_changes > 0, $sformatf("INV changed %0d times", inv_changes));
    check(inv_outside_gap == 0, $sformatf("%0d INV changes outside the all-low gap", inv_outside_gap));
    check(select_outside_gap == 0, $sformatf("%0d select changes outside the all-low gap", select_outside_gap));
    check(swap_outside_gap == 0, $sformatf("%0d terminal switch changes outside the all-low gap", swap_outside_gap));
    check(phase_overlaps == 0, $sformatf("%0d samples with A and B or Ad and Bd high together", phase_overlaps));
    check(plate_conflicts == 0, $sformatf("%0d samples with two bottom-plate switches of one capacitor closed",
                                          plate_conflicts));
    check(input_phase_errors == 0,
          $sformatf("%0d samples where in and cm are not on Ad with INV low and Bd with INV high", input_phase_errors));
    check(dac_phase_errors == 0,
          $sformatf("%0d samples where dac is not on Bd with INV low and Ad with INV high", dac_phase_errors));
    check(input_share_errors == 0,
          $sformatf("%0d samples where the input plates are not the selected ones", input_share_errors));
    check(select_errors == 0, $sformatf("%0d samples without exactly two input capacitors selected", select_errors));
    check(rotation_errors == 0 && seen == 3'b111,
          $sformatf("%0d periods off the rotation, positions seen %b", rotation_errors, seen));
    check(swap_overlaps == 0, $sformatf("%0d samples with straight and crossed both closed", swap_overlaps));
    check(swap_errors == 0, $sformatf("%0d samples where the closed terminal switches do not follow INV",
                                      swap_errors));
    check(breaks == inv_changes && break_errors == 0,
          $sformatf("%0d terminal swap breaks for %0d INV changes, %0d not one fast cycle across a change", breaks,
                    inv_changes, break_errors));
    check(output_side_errors == 0,
          $sformatf("%0d samples with the summing-node side of a connection closed and its output side open",
                    output_side_errors));
    check(late_openings == inv_changes && late_errors == 0,
          $sformatf("%0d output-side openings for %0d INV changes, %0d not half a fast cycle after the summing-node side",
                    late_openings, inv_changes, late_errors));
    check(complement_errors == 0, $sformatf("%0d samples with an enable equal to its complement", complement_errors));
    check(reset_errors == 0, $sformatf("%0d samples where rst does not follow reset", reset_errors));
    check(extra_moves == 0, $sformatf("%0d enables moved more than twice in one period", extra_moves));
    report();
  end

endmodule
