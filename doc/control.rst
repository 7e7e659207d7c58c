Control logic
=============

The switched-capacitor integrators are driven by four small Verilog modules under rtl/. phases divides a fast clock into the two non-overlapping phases A and B of every modulator clock period, with their delayed copies Ad and Bd. fractal gives the inversion bit INV of the offset cancellation, and rotate3 says which of the three input capacitors of the first integrator sample Vin. invswap sits between phases and the switches of each integrator. It swaps the opamp terminals and exchanges Ad and Bd while INV is high.

All four are plain synthesizable Verilog. The same sources run in Icarus for the testbenches and through Verilator (d_cosim) in the mixed-signal runs.

How the modules connect
-----------------------

phases runs on the rising edge of the fast clock. Once per period it raises its step output for one fast cycle, in the gap after Bd where all four phases are low. fractal and rotate3 are clocked on the falling edge of the fast clock and advance only when step is high, so their outputs move in the middle of that gap. The conversion start is a synchronous clear of fractal and rotate3, given either while phases is held in reset or together with step at the end of the last period. The joint testbench (rtl/tb/control_tb.v) shows the wiring, including back-to-back conversions.

.. code-block:: verilog

   phases  phase_generator (.clock(clock), .reset(reset), .a(a), .b(b), .ad(ad), .bd(bd), .step(step));
   fractal sequence_generator (.clock(~clock), .clear(clear), .step(step), .inv(inv), .index(index));
   rotate3 capacitor_roles (.clock(~clock), .clear(clear), .step(step), .vin_select(vin_select), .vdac_select(vdac_select));
   invswap exchange (.inv(inv), .ad(ad), .bd(bd), .swap(swap), .swap_n(swap_n), .switch_ad(switch_ad), .switch_bd(switch_bd));

phases
------

A period lasts 2 x (WIDTH + DELAY + DEAD) fast cycles. A is high for WIDTH cycles and Ad follows it DELAY cycles later. After Ad falls, all four outputs stay low for DEAD cycles before B starts, and B and Bd repeat the pattern. Another DEAD cycles with everything low close the period. Every output is a flop, decoded from the next count, so the phases never glitch.

With the default WIDTH = 6, DELAY = 1 and DEAD = 1 a period is 16 fast cycles:

.. list-table::
   :header-rows: 1

   * - Fast cycle
     - 0
     - 1 to 5
     - 6
     - 7
     - 8
     - 9 to 13
     - 14
     - 15
   * - A
     - 1
     - 1
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Ad
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - 0
     - 0
   * - B
     - 0
     - 0
     - 0
     - 0
     - 1
     - 1
     - 0
     - 0
   * - Bd
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1
     - 1
     - 0
   * - step
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1

The step cycle is placed in the middle of the second gap, so a falling-edge flop that takes it has at least half a fast cycle of margin to Bd falling and to A rising. The delay must be shorter than the phase, because the sampling capacitor is only charged while A and Ad are both closed.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clock
     - input
     - fast clock, rising edge
   * - reset
     - input
     - synchronous, holds all outputs low, and A rises on the first edge after it is released
   * - a, b
     - output
     - non-overlapping phases
   * - ad, bd
     - output
     - a and b delayed by DELAY fast cycles
   * - step
     - output
     - one fast cycle per period in the gap after Bd

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Legal range
   * - WIDTH
     - 6
     - 1 or more, fast cycles of A and B
   * - DELAY
     - 1
     - 1 to WIDTH - 1
   * - DEAD
     - 1
     - 1 or more, fast cycles with all four phases low

fractal
-------

fractal gives the sequence S_m of the paper's Section IV and Appendix A, with each sign held for L0 periods. A hold counter counts steps and moves the sequence index on every L0th step. INV is the parity of the low M bits of the index, which is exactly the doubling rule of the paper. S_{m+1} is S_m followed by its complement, and setting bit m of the index flips the parity of the low m + 1 bits. INV low stands for + (no inversion).

.. list-table::
   :header-rows: 1

   * - Index
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Parity of the low 3 bits
     - 0
     - 1
     - 1
     - 0
     - 1
     - 0
     - 0
     - 1
   * - S3
     - \+
     - \-
     - \-
     - \+
     - \-
     - \+
     - \+
     - \-

The chip runs S3 with L0 = 64, so the 512-period pattern repeats four times in a conversion of N = 2048 periods. The offset at the outputs of all three integrators then cancels after every 512 periods. INV is a flop that moves only on clear or on a step, which is what lets the clock edge of fractal decide when INV can change. The index output counts sequence elements and wraps at 2^INDEX_WIDTH.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clock
     - input
     - rising edge, the inverted fast clock in the converter
   * - clear
     - input
     - synchronous, starts a conversion with INV low and the index at 0
   * - step
     - input
     - one period has passed, tie high to step on every clock
   * - inv
     - output
     - high where S_m is -1
   * - index[INDEX_WIDTH-1:0]
     - output
     - sequence element, modulo 2^INDEX_WIDTH

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Legal range
   * - M
     - 3
     - 1 to INDEX_WIDTH
   * - L0
     - 64
     - 1 or more
   * - INDEX_WIDTH
     - 4
     - M or more

rotate3
-------

In every period the three input capacitors of each branch of the first integrator all take Vdac, but only two of them take Vin. This gives the input charge C_in (2/3 Vin - Vdac) of equation (5). The capacitor left out of the Vin share rotates by one on every step, so mismatch turns into periodic noise instead of a gain error. After a clear, vin_select is 3'b011 and then reads 3'b110, 3'b101, 3'b011 and so on. Over any three periods every capacitor takes Vin twice. Note that N = 2048 is not a multiple of 3, which leaves the small residual gain error the paper mentions.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clock, clear, step
     - input
     - as for fractal
   * - vin_select[2:0]
     - output
     - capacitors that take Vin this period, bit 0 for C1a
   * - vdac_select[2:0]
     - output
     - capacitors that take Vdac this period, always 3'b111

invswap
-------

invswap is combinational. swap closes the crossed switches at the opamp's input and output terminals and swap_n the straight ones. switch_ad and switch_bd drive the four input switches of Fig. 5. They carry Ad and Bd while INV is low and Bd and Ad while INV is high, so the signal path keeps its sign while the offset is inverted.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - inv
     - input
     - from fractal
   * - ad, bd
     - input
     - from phases
   * - swap, swap_n
     - output
     - crossed and straight terminal switches
   * - switch_ad, switch_bd
     - output
     - input switch phases, exchanged while INV is high

invswap adds no non-overlap of its own between swap and swap_n. The switch drivers must provide it, because a moment with both switch sets closed would short the opamp outputs.

The INV timing rule
-------------------

INV may change only in the gap where A, B, Ad and Bd are all low. If INV moved while Ad or Bd was high, invswap would end one input phase and start the other with the capacitor still connected, and the charge on it would be lost or integrated with the wrong sign. The same holds for the terminal swap, which must not move while charge is being transferred. A hold counter clocked by the edge that ends phase B breaks the rule, because Bd is still high at that edge.

We meet the rule by construction. phases places step inside the gap after Bd and fractal takes it on the falling edge of the fast clock, so INV changes half a fast cycle after Bd falls and at least half a cycle before A rises. rotate3 is clocked the same way, so the capacitor roles also change only in the gap. invswap is a plain mux, and it cannot glitch as long as both Ad and Bd are low when INV moves.

Parameter checks
----------------

A parameter out of its legal range stops elaboration with a message from ``$error`` in a generate block, for example ``fractal: L0 must be 1 or more``. Icarus 13 and Yosys both turn this into an error. Icarus 12 ignores it silently, so the tests require Icarus 13 or newer. Icarus 13 accepts only a single string argument in these tasks, so the messages carry no values. We do not use ``initial`` with ``$fatal``, because Yosys rejects it and Icarus would only report it at time 0 in vvp.

Verification
------------

tests/test_rtl_control.py compiles and runs every testbench with iverilog and vvp into a temporary folder. Each testbench ends with a line ``N passed, M failed`` and exits through ``$fatal`` when a check fails. The test also compiles each module alone with out-of-range ``-P`` overrides and expects elaboration to fail, with the legal limits next to them expected to pass, and it synthesizes each module with Yosys and checks that no latch is left. A missing tool fails the test.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Checks
   * - rtl/tb/fractal_tb.v
     - S1, S2 and S3 at L0 = 1 and 4 against S_{m+1} = S_m followed by its complement, and read as +-, +--+ and +--+-++-. Each sign is held for exactly L0 steps, also with a random step input (seed 11). The first and second integrators of Appendix A read v1 = 1, 0, -1, 0 and v2 = 1, 1, 0, 0. S3 at L0 = 64 cancels a unit offset at all three integrator outputs after 512, 1024, 1536 and 2048 periods, while S2 leaves a residue at the third.
   * - rtl/tb/phases_tb.v
     - Five sets of WIDTH, DELAY and DEAD. A and B never overlap, nor Ad and Bd. Ad and Bd are exact delayed copies, every gap lasts DEAD cycles, and step comes once per period in the gap after Bd. S3 at L0 = 1 through invswap never cuts short or overlaps the exchanged phases.
   * - rtl/tb/rotate3_tb.v
     - Two Vin shares and three Vdac shares in every period, two Vin shares per capacitor in every three periods over 2048 periods, also with a random step input (seed 5).
   * - rtl/tb/invswap_tb.v
     - All eight input combinations.
   * - rtl/tb/control_tb.v
     - The four modules together through two conversions, at L0 = 64 with N = 2048 and at L0 = 4 with N = 40. At every change of INV all four phases are low before and after it. INV follows S3 period by period, it changes exactly as often as S3 and the restarts require, and the offset residue is zero at every multiple of 8 x L0. The capacitor roles also change only in the gap.

The joint testbench has a FAULT parameter that clocks fractal on the rising fast edge (1) or on the falling edge of B (2). Both runs must fail on the INV gap check, which shows that the check can see the hazard. Since control_tb.v uses the default order of fractal, the planted S2 fault also fails its sequence and residue checks.
