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
   invswap exchange (.inv(inv), .ad(ad), .bd(bd), .swap(swap), .swap_n(swap_n), .switch_ad(switch_ad), .switch_bd(switch_bd),
                     .switch_dac(switch_dac));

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

switch_dac drives the switches that connect the bottom plates to the DAC voltage. It carries Bd while INV is low and Ad while INV is high, which is the phase that the input leaves free. The DAC charge is therefore exchanged together with the input charge, and the DAC path keeps its sign as well.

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
   * - switch_dac
     - output
     - DAC switch phase, Bd while INV is low and Ad while INV is high

invswap adds no non-overlap of its own between swap and swap_n. The switch drivers must provide it, because a moment with both switch sets closed would short the opamp outputs.

integrator1_control
-------------------

integrator1_control is the top module that the mixed-signal runs of the first integrator load through d_cosim. It wires phases, fractal, rotate3 and invswap as the joint testbench does, with S3 at L0 = 4 and the phases at WIDTH = 10, DELAY = 1 and DEAD = 2. A period is then 26 fast cycles, 2.6 us at the 10 MHz clock of the d_cosim example and 5.2 us at the 5 MHz clock of the integrator1 bench. All five parameters can be overridden, but DEAD must be 2 or more (see below).

Each of the three input capacitors of a side has three bottom-plate switches. in_k connects it to the input and cm_k to the input common mode, both on switch_ad, with vin_select choosing between them. dac_k connects it to the DAC voltage on switch_dac. The top plates are switched by A and B directly. Every enable comes with its complement (suffix _n) for the transmission gates.

The phase enables do not glitch, because each is a flop or a gate of flops whose other inputs move only while the enable is held low. INV and vin_select move in the gap after Bd, where switch_ad and switch_dac are both low.

d_cosim connects the library's ports in the order that Verilator lists them, which is the declaration order only as long as no output of the top module also clocks a block inside it. Verilator lists such an output first, so a version of this module that clocked fractal from ~b drove A where the benches expect B. ``make control`` therefore compares the order in Verilator's inputs.h and outputs.h with the d_cosim instance of benches/integrator1_pair.inc and removes a library that differs (opsizer.cosim).

The terminal swap breaks before it makes. On the falling edge where INV moves, the terminal switch that was closed (straight or crossed) opens, and the other one closes on the next falling edge, one fast cycle later. With DEAD = 2 both edges lie in the gap, half a cycle after Bd falls and half a cycle before A rises. With one dead cycle the closing switch would move while A is high, so elaboration stops. The output side of the swap has lines of its own, straight_out and crossed_out. Each is its summing-node line ORed with a copy of it held by a flop on the rising fast edge, so it opens half a fast cycle after the summing-node side and closes on the same edge. The summing nodes are then isolated before the output switches release their channel charge, which depends on the output voltage (doc/integrator1.rst, section Circuit). rst closes the reset switches of the integrating capacitors as soon as reset is high and opens them on the clock edge where A first rises.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clock
     - input
     - fast clock
   * - reset
     - input
     - holds phases in reset and clears fractal and rotate3
   * - a, b
     - output
     - top-plate switches, to vcm on A and to the opamp side on B
   * - in0, in1, in2
     - output
     - bottom plate to the input, on switch_ad for the capacitors in vin_select
   * - cm0, cm1, cm2
     - output
     - bottom plate to the input common mode, on switch_ad for the other capacitor
   * - dac0, dac1, dac2
     - output
     - bottom plate to the DAC voltage, on switch_dac
   * - straight, crossed
     - output
     - terminal switches at the summing nodes, with one fast cycle of both open when INV moves
   * - straight_out, crossed_out
     - output
     - terminal switches at the opamp outputs, opening half a fast cycle after straight or crossed and closing with them
   * - rst
     - output
     - reset switches across the integrating capacitors
   * - a_n ... rst_n
     - output
     - complement of every enable above
   * - inv, step
     - output
     - markers, INV and the step of phases
   * - sel0, sel1, sel2
     - output
     - markers, the bits of vin_select

``make control`` builds build/integrator1/integrator1_control.so with ``ngspice vlnggen``. vlnggen runs Verilator and writes the library, named after its first source, into the folder where it is started, together with the Verilator folder integrator1_control_obj_dir. It exits with 0 even when Verilator fails, so the rule removes the old library first and checks that a new one has been written.

A bench brings clock and reset in through an adc_bridge and drives the switch gates through a dac_bridge at the supply levels. d_cosim takes the ports in the order of their declaration, clock and reset as inputs and then these outputs:

.. code-block:: text

   a a_n b b_n in0 in0_n in1 in1_n in2 in2_n cm0 cm0_n cm1 cm1_n cm2 cm2_n dac0 dac0_n dac1 dac1_n dac2 dac2_n
   straight straight_n crossed crossed_n straight_out straight_out_n crossed_out crossed_out_n
   rst rst_n inv step sel0 sel1 sel2

tests/cases/integrator1_control_cosim.sp is a small example, which tests/test_integrator1_control.py runs for three periods to check the pulse widths, the non-overlap of A and B and the bridge levels. Its models read:

.. code-block:: text

   .model control d_cosim simulation="$ROOT/build/integrator1/integrator1_control.so"
   .model outputs dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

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
     - All eight input combinations, including the DAC phase.
   * - rtl/tb/control_tb.v
     - The four modules together through two conversions, at L0 = 64 with N = 2048 and at L0 = 4 with N = 40. At every change of INV all four phases are low before and after it. INV follows S3 period by period, it changes exactly as often as S3 and the restarts require, and the offset residue is zero at every multiple of 8 x L0. The capacitor roles also change only in the gap. The DAC phase is Bd with INV low and Ad with INV high, and it never overlaps the exchanged input phase.
   * - rtl/tb/integrator1_control_tb.v
     - The top module over 64 periods at L0 = 4. A and B never overlap, and no two bottom-plate switches of one capacitor are closed together. in and cm follow switch_ad and the selected capacitors, dac follows switch_dac. INV, the selects and the terminal switches move only in the all-low gap, straight and crossed are never closed together, and both are open for exactly one fast cycle at every INV change. The same holds for straight_out and crossed_out, each is closed whenever its summing-node side is, and each opens exactly half a fast cycle after it. INV follows S3 period by period, the rotation passes through all three positions, every complement is the inverse of its enable, and no enable moves more than twice in a period.

Two planted faults in tests/faults/ patch the joint testbench so that it clocks fractal on the rising fast edge (inv_clock_rising.patch) or on the falling edge of B (inv_on_b_fall.patch). Both runs must fail on the INV gap check, which shows that the check can see the hazard. The three faults planted for the integrator1 sign-off (invswap_no_exchange, invswap_no_dac_exchange and rotate3_stuck) must already fail integrator1_control_tb.v. Since control_tb.v uses the default order of fractal, the planted S2 fault also fails its sequence and residue checks.
