// Offset inversion at the opamp terminals, with Ad and Bd exchanged while INV is high.

module invswap (
    input  wire inv,
    input  wire ad,
    input  wire bd,
    output wire swap,
    output wire swap_n,
    output wire switch_ad,
    output wire switch_bd,
    output wire switch_dac
);

  // terminal switches
  assign swap   = inv;
  assign swap_n = ~inv;

  // The exchange is a plain mux. It stays glitch-free only because INV moves while
  // Ad and Bd are both low, which phases and fractal guarantee together.
  assign switch_ad = inv ? bd : ad;
  assign switch_bd = inv ? ad : bd;

  // The DAC charge is taken on the phase that the input leaves free, so it is exchanged too.
  assign switch_dac = inv ? ad : bd;

endmodule
