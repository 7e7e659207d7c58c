// Fractal sequence S_m that sets INV for the offset inversion of the loop filter.
// A hold counter counts steps and moves the sequence index on every L0th step. INV is
// the parity of the low M bits of the index, which reads (+-) for M = 1, (+--+) for
// M = 2 and (+--+)(-++-) for M = 3, with + as INV low. INV is a flop that moves only
// with clear or step, so the edge that clocks this block sets when INV may change.

module fractal #(
    parameter integer M = 3,
    parameter integer L0 = 64,
    parameter integer INDEX_WIDTH = 4
) (
    input  wire                   clock,
    input  wire                   clear,
    input  wire                   step,
    output reg                    inv,
    output reg  [INDEX_WIDTH-1:0] index
);

  // parameter checks
  generate
    if (M < 1) begin : order_below_one
      $error("fractal: M must be 1 or more");
    end
    if (M > INDEX_WIDTH) begin : order_above_index
      $error("fractal: M must not exceed INDEX_WIDTH, the width of the index counter");
    end
    if (L0 < 1) begin : hold_below_one
      $error("fractal: L0 must be 1 or more");
    end
  endgenerate

  localparam integer HOLD_WIDTH = (L0 > 1) ? $clog2(L0) : 1;
  localparam integer ORDER = (M >= 1 && M <= INDEX_WIDTH) ? M : 1;
  localparam [HOLD_WIDTH-1:0] HOLD_LAST = HOLD_WIDTH'(L0 - 1);

  reg  [HOLD_WIDTH-1:0]  hold;
  wire [INDEX_WIDTH-1:0] next_index = index + 1'b1;

  always @(posedge clock) begin
    if (clear) begin
      hold  <= '0;
      index <= '0;
      inv   <= 1'b0;
    end else if (step) begin
      if (hold == HOLD_LAST) begin
        hold  <= '0;
        index <= next_index;
        inv   <= ^next_index[ORDER-1:0];
      end else begin
        hold <= hold + 1'b1;
      end
    end
  end

endmodule
