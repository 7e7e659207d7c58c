// Switch control of the first integrator, compiled with Verilator for the d_cosim runs.
// phases, fractal, rotate3 and invswap are wired as in the joint testbench, with fractal and
// rotate3 taking step on the falling fast edge, so INV and the rotation move in the gap after Bd.
// Every phase enable is a flop or a gate of flops whose other inputs only move while it is held low,
// and the terminal swap breaks before it makes by opening one side a fast cycle before the other closes.
// The output side of the swap (straight_out, crossed_out) opens half a fast cycle after the
// summing-node side and closes with it, so the summing nodes are isolated before the output
// switches release their channel charge.

module integrator1_control #(
    parameter integer L0 = 4,
    parameter integer M = 3,
    parameter integer WIDTH = 10,
    parameter integer DELAY = 1,
    parameter integer DEAD = 2
) (
    input  wire clock,
    input  wire reset,
    output wire a,
    output wire a_n,
    output wire b,
    output wire b_n,
    output wire in0,
    output wire in0_n,
    output wire in1,
    output wire in1_n,
    output wire in2,
    output wire in2_n,
    output wire cm0,
    output wire cm0_n,
    output wire cm1,
    output wire cm1_n,
    output wire cm2,
    output wire cm2_n,
    output wire dac0,
    output wire dac0_n,
    output wire dac1,
    output wire dac1_n,
    output wire dac2,
    output wire dac2_n,
    output wire straight,
    output wire straight_n,
    output wire crossed,
    output wire crossed_n,
    output wire straight_out,
    output wire straight_out_n,
    output wire crossed_out,
    output wire crossed_out_n,
    output wire rst,
    output wire rst_n,
    output wire inv,
    output wire step,
    output wire sel0,
    output wire sel1,
    output wire sel2
);

  // parameter checks
  generate
    if (DEAD < 2) begin : dead_below_two
      $error("integrator1_control: DEAD must be 2 or more so that the terminal swap completes in the gap");
    end
  endgenerate

  wire ad, bd;
  wire sequence_clock = ~clock;
  wire [3:0] index;
  wire [2:0] vin_select, vdac_select;
  wire swap, swap_n, switch_ad, switch_bd, switch_dac;

  // sequence blocks
  phases #(.WIDTH(WIDTH), .DELAY(DELAY), .DEAD(DEAD)) phase_generator (
      .clock(clock),
      .reset(reset),
      .a(a),
      .b(b),
      .ad(ad),
      .bd(bd),
      .step(step)
  );

  fractal #(.M(M), .L0(L0)) sequence_generator (
      .clock(sequence_clock),
      .clear(reset),
      .step(step),
      .inv(inv),
      .index(index)
  );

  rotate3 capacitor_roles (
      .clock(sequence_clock),
      .clear(reset),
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

  // top plates
  assign a_n = ~a;
  assign b_n = ~b;

  // bottom plates
  assign in0 = switch_ad & vin_select[0];
  assign in1 = switch_ad & vin_select[1];
  assign in2 = switch_ad & vin_select[2];
  assign cm0 = switch_ad & ~vin_select[0];
  assign cm1 = switch_ad & ~vin_select[1];
  assign cm2 = switch_ad & ~vin_select[2];
  assign dac0 = switch_dac & vdac_select[0];
  assign dac1 = switch_dac & vdac_select[1];
  assign dac2 = switch_dac & vdac_select[2];

  assign in0_n = ~in0;
  assign in1_n = ~in1;
  assign in2_n = ~in2;
  assign cm0_n = ~cm0;
  assign cm1_n = ~cm1;
  assign cm2_n = ~cm2;
  assign dac0_n = ~dac0;
  assign dac1_n = ~dac1;
  assign dac2_n = ~dac2;

  // terminal swap, break before make
  // swap_settled is clocked by the same net as fractal, so it still holds the old INV on the edge
  // where INV moves. The side that opens follows INV at once and the other closes one edge later.
  reg swap_settled;

  always @(posedge sequence_clock)
    swap_settled <= swap;

  assign straight = swap_n & ~swap_settled;
  assign crossed = swap & swap_settled;
  assign straight_n = ~straight;
  assign crossed_n = ~crossed;

  // output side of the swap: held closed until the rising fast edge after the summing-node side
  // opened, and closed on the same edge as the summing-node side
  reg straight_held, crossed_held;

  always @(posedge clock) begin
    straight_held <= straight;
    crossed_held <= crossed;
  end

  assign straight_out = straight | straight_held;
  assign crossed_out = crossed | crossed_held;
  assign straight_out_n = ~straight_out;
  assign crossed_out_n = ~crossed_out;

  // integrating capacitor reset
  // rst closes with reset and opens on the clock edge that lets phases start, so the release is
  // synchronous even though reset itself is not.
  reg reset_held;

  always @(posedge clock)
    reset_held <= reset;

  assign rst = reset | reset_held;
  assign rst_n = ~rst;

  // markers
  assign sel0 = vin_select[0];
  assign sel1 = vin_select[1];
  assign sel2 = vin_select[2];

endmodule
