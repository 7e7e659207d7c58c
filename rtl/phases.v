// Non-overlapping phases A and B with their delayed copies Ad and Bd, counted from the fast clock.
// One modulator clock period is 2 x (WIDTH + DELAY + DEAD) fast cycles: A, then Ad DELAY cycles
// later, DEAD cycles with all four low, then B and Bd in the same way, and DEAD low cycles again.
// step is high for one fast cycle inside the gap after Bd. Blocks that take step on the falling
// fast edge therefore change state between periods, while every switch is open.

module phases #(
    parameter integer WIDTH = 6,
    parameter integer DELAY = 1,
    parameter integer DEAD = 1
) (
    input  wire clock,
    input  wire reset,
    output reg  a,
    output reg  b,
    output reg  ad,
    output reg  bd,
    output reg  step
);

  // parameter checks
  generate
    if (WIDTH < 1) begin : width_below_one
      $error("phases: WIDTH must be 1 or more");
    end
    if (DELAY < 1) begin : delay_below_one
      $error("phases: DELAY must be 1 or more");
    end
    if (DELAY >= WIDTH) begin : delay_not_below_width
      $error("phases: DELAY must be below WIDTH so that Ad rises while A is high");
    end
    if (DEAD < 1) begin : dead_below_one
      $error("phases: DEAD must be 1 or more");
    end
  endgenerate

  localparam integer HALF = WIDTH + DELAY + DEAD;
  localparam integer PERIOD = 2 * HALF;
  localparam integer COUNT_WIDTH = $clog2(PERIOD);

  // phase edges in fast cycles, A rises at 0
  localparam [COUNT_WIDTH-1:0] A_FALL = COUNT_WIDTH'(WIDTH);
  localparam [COUNT_WIDTH-1:0] AD_RISE = COUNT_WIDTH'(DELAY);
  localparam [COUNT_WIDTH-1:0] AD_FALL = COUNT_WIDTH'(DELAY + WIDTH);
  localparam [COUNT_WIDTH-1:0] B_RISE = COUNT_WIDTH'(HALF);
  localparam [COUNT_WIDTH-1:0] B_FALL = COUNT_WIDTH'(HALF + WIDTH);
  localparam [COUNT_WIDTH-1:0] BD_RISE = COUNT_WIDTH'(HALF + DELAY);
  localparam [COUNT_WIDTH-1:0] BD_FALL = COUNT_WIDTH'(HALF + DELAY + WIDTH);
  localparam [COUNT_WIDTH-1:0] LAST = COUNT_WIDTH'(PERIOD - 1);

  // The step cycle sits in the middle of the gap, so a falling-edge flop that takes it
  // has at least half a fast cycle of margin to Bd falling and to A rising.
  localparam [COUNT_WIDTH-1:0] STEP_AT = COUNT_WIDTH'(PERIOD - DEAD + (DEAD - 1) / 2);

  reg  [COUNT_WIDTH-1:0] count;
  wire [COUNT_WIDTH-1:0] next = (count == LAST) ? '0 : count + 1'b1;

  // registered decode of the next count, so the outputs never glitch
  always @(posedge clock) begin
    if (reset) begin
      count <= LAST;
      a     <= 1'b0;
      b     <= 1'b0;
      ad    <= 1'b0;
      bd    <= 1'b0;
      step  <= 1'b0;
    end else begin
      count <= next;
      a     <= next < A_FALL;
      ad    <= next >= AD_RISE && next < AD_FALL;
      b     <= next >= B_RISE && next < B_FALL;
      bd    <= next >= BD_RISE && next < BD_FALL;
      step  <= next == STEP_AT;
    end
  end

endmodule
