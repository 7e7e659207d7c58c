// Role rotation of the three input capacitors of the first integrator, one step per clock period.

module rotate3 (
    input  wire       clock,
    input  wire       clear,
    input  wire       step,
    output reg  [2:0] vin_select,
    output wire [2:0] vdac_select
);

  // Every capacitor takes Vdac in every period. Only the Vin share rotates.
  assign vdac_select = 3'b111;

  always @(posedge clock) begin
    if (clear)
      vin_select <= 3'b011;
    else if (step)
      vin_select <= {vin_select[1:0], vin_select[2]};
  end

endmodule
