integrator1
===========

integrator1 is the first integrator of the converter at transistor level: opamp1 with its two rotating input branches of three cap_cmim capacitors each, the INV swap, the integrating capacitors and their reset switches, all switched by the project's control (rtl/integrator1_control.v) through d_cosim. The switched-capacitor network is generated from designs/integrator1.sizes.toml by ``opsizer netlist --cell integrator1`` (``make network``) into build/cells/integrator1.spice. opamp1 is not part of it, and neither are the planted offset source and the capacitor variant, which only the bench places.

Circuit
-------

Each side (p, n) has three input capacitors C. The left plate of capacitor k is the bottom plate, switched on the delayed phases: to vin on in_k, to vicm on cm_k and to the DAC voltage on dac_k. The right plate is the top plate, switched to vcm on A and to the opamp-side node n_p or n_n on B. The INV swap connects the opamp side to the integrator side, straight (n_p to sum_p, n_n to sum_n, opamp outn to out_p, outp to out_n) or crossed, and C_I sits between sum and out on each side with its top plate on sum. A reset switch across each C_I closes while rst is high, so the reset holds opamp1 in unity feedback through the straight swap.

The output side of the swap must open after the summing-node side. Otherwise the channel charge of the output switches, which depends on the output voltage, lands on C_I while opamp1 still holds the summing node. The step of each period after an INV change was then off by about 1.4e-3 of the differential output, 2.5% of the step after 20 periods of a 100 mV input. The control therefore drives the output side from lines of its own (straight_out and crossed_out, doc/control.rst), which open half a fast cycle (100 ns at 5 MHz) after the summing-node side and close on the same edge. An earlier version delayed the output-side gate lines by 1.5 to 2.1 ns through four rppd segments each. That delay depended on the bridges' edge rates, so it moved into the control. Two runs with a trtol of 7 stopped with a time step too small on nodes between those segments, but runs without them stopped elsewhere with that trtol (section Run time and solver), so the segments were not the cause.

Every switch is a transmission gate (hv nMOS and hv pMOS side by side), which keeps its resistance within a factor of 2 between 0.6 V and 2.7 V and cancels part of its charge injection.

.. list-table:: sizes
   :header-rows: 1

   * - Element
     - Size
     - Notes
   * - cap_cmim unit
     - 10 um x 10 um
     - 151.6 fF at the typical corner (1.5 fF/um^2 and 40 aF/um), 10% less or more at bcs and wcs
   * - C (each input capacitor)
     - 4 units
     - 606 fF
   * - C_I (each integrating capacitor)
     - 13 units
     - 1971 fF, so g = C / C_I = 4 / 13 = 0.308
   * - larger input capacitor (bench variant only)
     - 4 units of 10 um x 10.5 um
     - 159.1 fF a unit, 1.0497 times the square unit
   * - bottom-plate switches (in, cm, dac), top-plate switches (A, B), reset
     - nMOS 1/0.45 um, pMOS 2/0.4 um
     - 2.65 kOhm at 1.65 V (tt, 27 C), 3.76 kOhm (ss, 85 C)
   * - swap, summing-node side
     - nMOS 2/0.45 um, pMOS 4/0.4 um
     - 1.30 kOhm at 1.65 V (tt), 1.84 kOhm (ss, 85 C)
   * - swap, output side
     - nMOS 4/0.45 um, pMOS 8/0.4 um, two fingers each
     - under 1 kOhm from 0.6 V to 2.7 V

The plate parasitics are not in the cap_cmim model, so the netlist adds them as the kit's cparasitic. The bottom plate (Metal5, 0.6 um beyond the MIM) is 2.13 fF a unit from 7.136 aF/um^2 and 27.5 aF/um of the extraction rules, and sits on the driven side: the left plates of C and the outputs of C_I. The top plate lies over its own bottom plate and only its lead to the switches sees the substrate, about 1.8 fF for 20 um of TopMetal1.

Clock and phases
----------------

integrator1_control (doc/control.rst) counts the phases from a fast clock with WIDTH = 10, DELAY = 1 and DEAD = 2, so a period is 26 fast cycles. The bench runs the fast clock at 5 MHz, which gives 5.2 us a period. Times are from the rising edge of A.

.. list-table::
   :header-rows: 1

   * - Signal
     - Fast cycles
     - At 5 MHz
     - Switches
   * - A
     - 0 to 10
     - 0 to 2.0 us
     - top plates to vcm
   * - Ad
     - 1 to 11
     - 0.2 to 2.2 us
     - bottom plates to the input (in_k) or to vicm (cm_k) while INV is low, to the DAC (dac_k) while INV is high
   * - B
     - 13 to 23
     - 2.6 to 4.6 us
     - top plates to n_p and n_n
   * - Bd
     - 14 to 24
     - 2.8 to 4.8 us
     - bottom plates to the DAC while INV is low, to the input or vicm while INV is high
   * - step
     - 24 to 25
     - 4.8 to 5.0 us
     - none; INV and the rotation move on the falling edge inside it, at 4.9 us
   * - straight or crossed
     - opens at 24.5, the other closes at 25.5
     - 4.9 us and 5.1 us
     - the INV swap at the summing nodes, both open for one fast cycle
   * - straight_out or crossed_out
     - opens at 25, the other closes at 25.5
     - 5.0 us and 5.1 us
     - the INV swap at the opamp outputs, both open for half a fast cycle
   * - rst
     - from reset to the first rise of A
     - two periods at the start of a run
     - reset switches across C_I

The top plates open first (A before Ad, B before Bd), so the charge on a capacitor is fixed by a switch whose channel charge does not depend on the signal.

Summing-node parasitic
----------------------

The offset residue is about Cp / (6 C), where Cp is the capacitance of sum_p or sum_n that the swap moves from one opamp input to the other. An ngspice ac run (1 A into sum_p at 1 MHz, every swap and reset switch open, out_p following sum_p so that C_I carries no current) reads it from the kit models:

.. list-table::
   :header-rows: 1

   * - Corner
     - Cp
     - C
     - Cp / C
   * - tt, 27 C
     - 8.96 fF
     - 606 fF
     - 1.48%
   * - ss, 85 C, wcs
     - 9.40 fF
     - 666 fF
     - 1.41%
   * - ff, 0 C, bcs
     - 8.56 fF
     - 546 fF
     - 1.57%

That is two summing-node swap gates of 2.86 fF each, the reset gate's 1.45 fF and the 1.8 fF top-plate lead, against the 6% limit.

Settling
--------

While charge moves on B, the three input capacitors of a side hang on the opamp input, so the feedback factor is

  beta = C_I / (C_I + 3 C + C_n + C_sum + C_in) = 1971 / (1971 + 1819 + 20 + 9 + 373) = 0.47

with C_n the switch junctions at n_p (about 20 fF) and C_in the input capacitance of opamp1's input device (Cgg of 373 fF at tt, 27 C). opamp1's unity-gain frequency after extraction is 3.61 MHz at its slowest point (ss, 85 C) and 5.44 MHz at its fastest, so the closed loop has a time constant of 1 / (2 pi beta f_u) = 94 ns at worst (74 ns at tt, 62 ns at ff). The transient reads about 70 ns at tt. The charge moves from Bd rising to B falling, WIDTH - DELAY = 9 fast cycles. After 1 us the error is exp(-1000 / 94) = 2.4e-5 of the packet, and after the 1.8 us of the bench's clock it is 5e-9. The packets themselves are small (a 100 mV input moves n_p by about 14 mV), so opamp1 does not slew on them.

The switches add little. Each path of a capacitor has two gates in series, 7.5 kOhm at worst, which with 666 fF is 5 ns, against 1.8 us for sampling (Ad and A both closed) and for the transfer. In the loop, the output-side swap gate with C_I and the summing-node gate with the opamp input and the input capacitors give poles near 100 MHz and 40 MHz, far above the 2 MHz of the closed loop.

What sets the clock is the INV change. The straight and crossed connections exchange opamp1's outputs, so each output must move by the whole differential output od, which reaches 32 x 2 g Vin = 1.97 V after 32 periods of a 100 mV input. opamp1's outputs fall at only about 0.62 V/us (6 uA in XKP and XKN against the 8.4 pF Ahuja capacitors), so 2 V take 3.2 us, and the opamp must be settled again by the end of the next B. From the crossed switches closing to B falling there are 23.5 fast cycles: 2.35 us at 10 MHz and 4.7 us at 5 MHz. At 10 MHz the period after the INV change at period 28 (od = 1.72 V) was off by -27%, at 5 MHz by -0.10%. The bench therefore runs the fast clock at 5 MHz, with 2 us phases. In the converter the DAC loop keeps od small, so this is a property of the open-loop bench rather than of the chip.

Bench
-----

signoff/integrator1.toml has one bench, integrator1 (benches/integrator1.sp), because a figure names its bench and the four locked rows all read integrator1.*. Its deck holds the four run pairs side by side, six copies of the network with an opamp1 each, all driven by one control:

.. list-table::
   :header-rows: 1

   * - Pair
     - On copy
     - Off copy
     - par values
   * - offset
     - 5 mV source between n_p and opamp1's inp, zero input
     - zero: zero input, equal capacitors
     - vin 0, vdac 0, big 1
   * - step
     - 100 mV differential input
     - zero
     - vin 0.1, vdac 0, big 1
   * - dac
     - DAC bit +1, 60 mV, zero input
     - DAC bit -1
     - vin 0, vdac 0.06, big 1
   * - rotation
     - integrator1_large, 100 mV input
     - zero
     - vin 0.1, vdac 0, big 1.05

The rotation pair takes its zero-input steps from the copy with equal capacitors. At zero input only charge injection and the offset move charge, and the 5% larger capacitor changes that part by 5% of a step that is at most 1.7 uV, 0.003% of the input step (tt, extracted), so a copy of its own (the seventh of an earlier version) changed nothing that the row can see.

The reset holds for two periods and 34 periods follow. After the transient the deck writes integrator1.data and integrator1.par of each pair into a folder of the pair's name in the run folder, on a uniform time scale of 20 ns, and the post runs ``python3 -m opsizer.integrator KIND`` on each folder. A pair whose data the post refuses prints no figure, so only its own row fails.

The supply, vcm, vicm, the input and DAC voltages and ibias are ideal sources, because they come from outside the integrator. The reset comes in through adc_bridge, and every switch gate is driven through dac_bridge at 0 V and vdd with 1 ns edges. The fast clock is an XSPICE NAND gate fed back on itself with half a clock period of delay, started by one adc_bridge edge, so its edges are digital events and not breakpoints of the analog solution. The input branches float while the reset holds, so the deck sets rshunt = 1e12 for the operating point.

Run time and solver
-------------------

Most of the run time goes to opamp1's extracted netlist: 196 transistors and about 4,000 wiring elements a copy, against 38 transistors in the schematic. An earlier version of the deck (seven copies, a pulse source as the clock, reltol 1e-4, a largest step of 20 ns, KLU) took 94.7 minutes of ngspice at tt on the extracted netlist. Four-period pieces of that deck on the extracted netlist, each changed in one more respect, read (own runs, one core each, several at a time on an 8-core machine):

.. list-table::
   :header-rows: 1

   * - Piece
     - Time points
     - ngspice time
   * - the earlier deck
     - 4251
     - 651 s
   * - clock as a digital gate
     - 2142
     - 352 s
   * - and a largest step of 200 ns
     - 1348
     - 268 s
   * - and reltol 1e-3
     - 803
     - 162 s

A trtol of 7 (``set xtrtol=7``; ngspice cuts trtol to 1 for any deck with XSPICE devices) took a third fewer time points again, but whole runs with it ended with a time step too small, on the schematic at tt and ff and on the extracted netlist at tt, with KLU and without it. The deck keeps trtol at 1.

KLU and the default solver behave differently here. On the schematic, an eight-period piece took 47,282 Newton iterations with KLU and 3,984 without it: with KLU the periods with INV high take several times more time points and up to 18 iterations each, and d_cosim reports that XSPICE's time fell behind its own after rejected steps. On the extracted netlists the factorisation dominates, and KLU still wins: the whole deck at tt took 24.5 minutes with KLU (``signoff sim`` on a scratch copy of the configuration, with a deck that differs from the committed one only in comments) and had not finished after 66 minutes without it (three runs of ``signoff run`` side by side, stopped). The deck therefore asks for KLU.

Figures
-------

``signoff run signoff/integrator1.toml`` at commit 9bf80aa (one run on an 8-core machine, with four own runs beside it for part of the time; verdict SIGNOFF PASS) measured every row at the three corners after R and C extraction of opamp1 (2448 wiring resistors and 1727 fF of wiring). The spec stage took 1846 s with the three corners side by side. The switched-capacitor network has no layout, so its 260 kit devices are simulated from the netlist of designs/integrator1.sizes.toml, and mismatch was not simulated.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt, 27 C
     - ss, 85 C, wcs
     - ff, 0 C, bcs
   * - offset_cancellation
     - 1.0%
     - 0.432%
     - 0.401%
     - 0.469%
   * - input_step
     - 1.0%
     - 0.228%
     - 0.218%
     - 0.237%
   * - dac_step
     - 1.0%
     - 0.196%
     - 0.173%
     - 0.200%
   * - rotation
     - 0.2%
     - 0.109%
     - 0.104%
     - 0.113%

With the schematic of opamp1 in place of the extracted netlist, the same deck without KLU (own runs of ``signoff sim --schematic`` on a scratch copy of the configuration, about 5 minutes each) read 0.438%, 0.147%, 0.121% and 0.079% at tt, 0.403%, 0.166%, 0.150% and 0.085% at ss, and 0.483%, 0.163%, 0.135% and 0.088% at ff, in the order of the table.

The ordinary periods of the input step are within -0.002% to -0.031% of 2 g Vin, growing with the output through opamp1's finite gain. The largest deviations come in the period after an INV change and grow with the output that opamp1 has to move across: in a run of the deck at tt on the extracted netlist (KLU, the run of the ci_budget line) -0.047% after period 12, -0.166% after period 28 and -0.229% after period 32, where the output is 1.97 V. The rotation figure takes its worst window, -0.109%, from the same periods, and the DAC figure its worst period, -0.196%, after period 32. The offset's part of the differential voltage across C_I (the on copy less the zero copy) reaches 18.70 to 18.79 mV at periods 4, 12, 20 and 28 and falls back to 0.081 mV at periods 8 and 32 and to 0.007 and 0.006 mV at periods 16 and 24, so the figure at tt is 0.081 / 18.79 (the signoff run's data). Cp / (6 C) alone would give 0.25%; what makes up the rest was not traced.

Faults
------

The four faults of signoff/integrator1.toml were each run at tt on the extracted netlist in own runs (``signoff sim`` of the bench in a work tree with the patch applied and ``make control`` run again, about 30 minutes each), and on the schematic in the same way (about 7 minutes each). Every one fails the row that its [[fault]] names:

.. list-table::
   :header-rows: 1

   * - Fault
     - Row named
     - tt, extracted
     - tt, schematic
   * - tests/faults/invswap_no_exchange.patch
     - input_step
     - no figure: the post refused the step pair, whose 16 periods with INV high step by -61.5 mV against +61.5 mV expected (the DAC and rotation pairs likewise)
     - the same, 16 periods
   * - tests/faults/invswap_no_dac_exchange.patch
     - dac_step
     - 99.6% (offset_cancellation 99.1%; no input_step or rotation figure, steps of the wrong sign)
     - 99.6%
   * - tests/faults/rotate3_stuck.patch
     - rotation
     - 0.804% (no input_step or dac_step figure: two rotation positions never come)
     - 0.805%
   * - tests/faults/integrator1_inv_on_b_fall.patch
     - input_step
     - no figure: 28 periods step with the wrong sign; offset_cancellation 1.69%
     - no figure; offset_cancellation 1.77%

In the sign-off run itself the fault stage reran the whole bench at the three corners for each fault, twelve runs of about 25 to 30 minutes (eight side by side, then four), 3292 s in all, and caught every fault by the row that its [[fault]] names: invswap_no_exchange and integrator1_inv_on_b_fall left input_step without a figure at all three corners, invswap_no_dac_exchange read dac_step 99.62% to 99.66%, and rotate3_stuck read rotation 0.803% to 0.804%. The run ended with SIGNOFF PASS integrator1 after 85.6 minutes, 414.6 minutes of processor time.

The post script and its arithmetic were checked against the ideal second simulation (tests/test_integrator.py), where the step and DAC figures read below 0.01%, the offset figure 0.028% with 5 mV planted, and a stuck rotation +0.82% and -1.64%.
