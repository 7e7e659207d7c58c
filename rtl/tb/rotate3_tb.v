// Testbench of rotate3: two Vin shares in every three periods, Vdac on every capacitor
`timescale 1ns / 1ps

module rotate3_tb;

  `include "check.vh"

  localparam integer PERIODS = 2048;

  reg clock = 1'b0;
  always #5 clock = ~clock;

  reg clear = 1'b1;
  reg random_step = 1'b0;
  integer seed = 5;

  always @(negedge clock)
    random_step <= $random(seed);

  wire [2:0] vin_every, vdac_every, vin_random, vdac_random;

  rotate3 every_period (
      .clock(clock),
      .clear(clear),
      .step(1'b1),
      .vin_select(vin_every),
      .vdac_select(vdac_every)
  );

  rotate3 random_period (
      .clock(clock),
      .clear(clear),
      .step(random_step),
      .vin_select(vin_random),
      .vdac_select(vdac_random)
  );

  function automatic integer ones(input [2:0] bits);
    ones = bits[0] + bits[1] + bits[2];
  endfunction

  // one row per period: the Vin selection of the last three periods
  reg [2:0] every_history [0:2];
  reg [2:0] random_history [0:2];
  integer every_periods = 0, random_periods = 0;
  integer share_errors = 0, vdac_errors = 0, window_errors = 0, hold_errors = 0, clear_errors = 0;
  integer total [0:2];
  integer capacitor;
  reg sampled_clear, sampled_step;

  task automatic check_window(input [2:0] newest, input [2:0] middle, input [2:0] oldest);
    for (capacitor = 0; capacitor < 3; capacitor = capacitor + 1)
      if (newest[capacitor] + middle[capacitor] + oldest[capacitor] != 2) begin
        if (window_errors == 0)
          $display("capacitor %0d takes Vin %0d times in %b %b %b", capacitor,
                   newest[capacitor] + middle[capacitor] + oldest[capacitor], oldest, middle, newest);
        window_errors = window_errors + 1;
      end
  endtask

  always @(posedge clock) begin
    sampled_clear = clear;
    sampled_step = random_step;
    #1;

    if (sampled_clear) begin
      if (vin_every !== 3'b011 || vin_random !== 3'b011) clear_errors = clear_errors + 1;
      every_periods = 0;
      random_periods = 0;
      for (capacitor = 0; capacitor < 3; capacitor = capacitor + 1)
        total[capacitor] = 0;
    end

    if (ones(vin_every) != 2 || ones(vin_random) != 2) share_errors = share_errors + 1;
    if (vdac_every !== 3'b111 || vdac_random !== 3'b111) vdac_errors = vdac_errors + 1;

    // every period
    if (!sampled_clear && vin_every === every_history[0]) hold_errors = hold_errors + 1;
    every_history[2] = every_history[1];
    every_history[1] = every_history[0];
    every_history[0] = vin_every;
    every_periods = every_periods + 1;
    if (every_periods >= 3)
      check_window(every_history[0], every_history[1], every_history[2]);
    for (capacitor = 0; capacitor < 3; capacitor = capacitor + 1)
      total[capacitor] = total[capacitor] + vin_every[capacitor];

    // random steps, a period being a cycle with step high
    if (sampled_clear || sampled_step) begin
      if (!sampled_clear && vin_random === random_history[0]) hold_errors = hold_errors + 1;
      random_history[2] = random_history[1];
      random_history[1] = random_history[0];
      random_history[0] = vin_random;
      random_periods = random_periods + 1;
      if (random_periods >= 3)
        check_window(random_history[0], random_history[1], random_history[2]);
    end else if (vin_random !== random_history[0]) begin
      hold_errors = hold_errors + 1;
    end
  end

  initial begin
    repeat (2) @(negedge clock);
    clear = 1'b0;
    while (every_periods < PERIODS) @(negedge clock);

    check(every_periods == PERIODS, $sformatf("%0d periods run", every_periods));
    check(random_periods > PERIODS / 3, $sformatf("%0d random steps taken", random_periods));
    check(clear_errors == 0, "clear starts at 3'b011");
    check(share_errors == 0, $sformatf("%0d periods without exactly two Vin shares", share_errors));
    check(vdac_errors == 0, $sformatf("%0d periods without Vdac on all three capacitors", vdac_errors));
    check(window_errors == 0, $sformatf("%0d windows of three periods where a capacitor lacks two Vin shares",
                                        window_errors));
    check(hold_errors == 0, $sformatf("%0d periods that did not rotate, or rotated without a step", hold_errors));
    for (capacitor = 0; capacitor < 3; capacitor = capacitor + 1)
      check(total[capacitor] * 3 >= 2 * PERIODS - 3 && total[capacitor] * 3 <= 2 * PERIODS + 3,
            $sformatf("capacitor %0d takes Vin in %0d of %0d periods", capacitor, total[capacitor], PERIODS));

    // restart from a rotated state
    repeat (5) @(negedge clock);
    clear = 1'b1;
    @(negedge clock);
    clear = 1'b0;
    repeat (10) @(negedge clock);
    check(clear_errors == 0 && window_errors == 0 && share_errors == 0, "restart after clear");
    report();
  end

endmodule
