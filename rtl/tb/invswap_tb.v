// Testbench of invswap: every input combination
`timescale 1ns / 1ps

module invswap_tb;

  `include "check.vh"

  reg inv, ad, bd;
  wire swap, swap_n, switch_ad, switch_bd, switch_dac;
  integer code;

  invswap dut (
      .inv(inv),
      .ad(ad),
      .bd(bd),
      .swap(swap),
      .swap_n(swap_n),
      .switch_ad(switch_ad),
      .switch_bd(switch_bd),
      .switch_dac(switch_dac)
  );

  initial begin
    for (code = 0; code < 8; code = code + 1) begin
      {inv, ad, bd} = code[2:0];
      #1;
      check(swap === inv && swap_n === !inv,
            $sformatf("inv=%b gives swap=%b swap_n=%b", inv, swap, swap_n));
      if (inv) begin
        check(switch_ad === bd && switch_bd === ad,
              $sformatf("INV high, ad=%b bd=%b: switch_ad=%b switch_bd=%b, exchange expected",
                        ad, bd, switch_ad, switch_bd));
        check(switch_dac === ad, $sformatf("INV high, ad=%b bd=%b: switch_dac=%b, Ad expected", ad, bd, switch_dac));
      end else begin
        check(switch_ad === ad && switch_bd === bd,
              $sformatf("INV low, ad=%b bd=%b: switch_ad=%b switch_bd=%b, straight through expected",
                        ad, bd, switch_ad, switch_bd));
        check(switch_dac === bd, $sformatf("INV low, ad=%b bd=%b: switch_dac=%b, Bd expected", ad, bd, switch_dac));
      end
    end
    report();
  end

endmodule
