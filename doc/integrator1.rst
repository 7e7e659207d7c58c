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

Benches
-------

Each locked row reads a bench of its own, and each bench holds only the run pair of its row: two copies of the network with an opamp1 each, driven by one control. A planted fault therefore reruns only the pair that its row names. The four decks share benches/integrator1_pair.inc, which holds the sources, the control, the options and the .control block, and each deck sets the values of its pair and places its two copies:

.. list-table::
   :header-rows: 1

   * - Bench
     - On copy
     - Off copy
     - Periods judged
     - par values
   * - offset_pair
     - 5 mV source between n_p and opamp1's inp, zero input
     - zero input, equal capacitors
     - 32
     - vin 0, vdac 0, big 1
   * - step_pair
     - 100 mV differential input
     - zero input
     - 24
     - vin 0.1, vdac 0, big 1
   * - dac_pair
     - DAC bit +1, 60 mV, zero input
     - DAC bit -1
     - 24
     - vin 0, vdac 0.06, big 1
   * - rotation_pair
     - integrator1_large, 100 mV input
     - integrator1_large, zero input
     - 24
     - vin 0.1, vdac 0, big 1.05

The reset holds for two periods, and each run stops one fast cycle after the step edge of its last judged period. The deck then writes integrator1.data and integrator1.par into its run folder, on a uniform time scale of 20 ns, and the post runs ``python3 -m opsizer.integrator KIND`` on it. The rotation pair has a zero-input copy with the same larger capacitors, so that the difference of the two runs holds only the input's charge.

The supply, vcm, vicm, the input and DAC voltages and ibias are ideal sources, because they come from outside the integrator. The reset comes in through adc_bridge, and every switch gate is driven through dac_bridge at 0 V and vdd with 1 ns edges. The fast clock is an XSPICE NAND gate fed back on itself with half a clock period of delay, started by one adc_bridge edge, so its edges are digital events and not breakpoints of the analog solution. The input branches float while the reset holds, so the deck sets rshunt = 1e12 for the operating point.

Control timing
--------------

d_cosim changes its outputs a set delay after each input event, 1 ns unless the model gives another. When that change fell inside a time step, the step was rejected and d_cosim's time fell behind the analog time, and a review run saw the control one fast cycle early from then on (B falling at 35.702 us instead of 35.902 us), in the earlier bench on the R and C netlist too. The model now sets ``delay=250n``, longer than the 200 ns largest step, so every switch line moves 250 ns after its clock edge and no output change lands inside a step. The reset is released after two periods (10.4 us), so A first rises half a clock period and the latency later, at 10.75 us.

The post checks the timing from the data before it reads any figure. The deck writes the fast clock period, WIDTH, DELAY, DEAD and the expected first rise of A into integrator1.par and saves A and B beside the markers. Every rising and falling edge of A and B and every rising edge of step must then lie within a quarter of a fast cycle of the grid that these give, with no edge missing or added up to the end of the run. A control that slips by a fast cycle moves every later edge by 200 ns and the run is refused, so its row gets no figure. tests/test_integrator.py plants a slip at the first, a middle and the last period, periods a cycle short and a cycle long, a phase that stops, and a first edge a quarter cycle off either way.

Run time and solver
-------------------

Most of the run time goes to opamp1's extracted netlist, 196 transistors a copy against 38 in the schematic. The network adds 80 transistors a copy. With opamp1 extracted with C only, a step pair run at tt took 16,518 Newton iterations over 5,119 accepted time points (ngspice's rusage, an own run of the deck that ``signoff sim`` wrote), and 82% of its time went to loading the devices. A period takes about 190 time points, nearly all of them within a few tens of nanoseconds of a switch edge, so the run time follows the number of edges and copies, not the clock period. Edges of 5 ns or 10 ns in place of 1 ns took 17% more iterations on a six-period piece.

Every solver setting was tried on the four pairs at tt against a reference run, ngspice's default solver and reltol with a largest step of one fast clock period (200 ns), opamp1 extracted with C only (own runs of ``signoff sim signoff/integrator1.toml BENCH --corner tt`` at commit 2d4674d, with the deck changed in the one setting). A setting may stay only where every figure moves by less than a tenth of its limit:

.. list-table::
   :header-rows: 1

   * - Setting
     - offset_pair
     - step_pair
     - dac_pair
     - rotation_pair
     - Kept
   * - reference
     - 0.4437%
     - 0.0449%
     - 0.0488%
     - 0.0307%
     - 
   * - reltol 2e-3
     - 0.4325%
     - 0.0501%
     - 0.0395%
     - 0.0319%
     - yes: a quarter fewer Newton iterations (12,575 over 4,126 points for the step pair)
   * - KLU
     - 0.4433%
     - 0.0397%
     - 0.0493%
     - time step too small at 73.05 us, node xon.r_p0
     - no
   * - largest step 100 ns
     - 0.4504%
     - time step too small at 73.05 us, node xon.r_p0
     - 0.0430%
     - 0.0320%
     - no; a smaller step saves no time

Every figure that the three settings gave lies within 0.011 percentage points of the reference, against a tenth of the limits, 0.1 and 0.02 points. The runs that stopped did so at the floating top plate of the first input capacitor (r_p0), the node where an earlier deck with a trtol of 7 stopped too. 73.05 us is the fast cycle in which the straight swap closes again after period 12. ngspice cuts trtol to 1 for any deck with XSPICE devices, and the deck keeps it there. A largest step of 1 us broke the offset row in the review's runs (a 253 mV jump between periods 1 and 2) and was not tried again.

The decks first used reltol 2e-3, and the same R and C runs below showed that this reltol was no margin to spend: with opamp1 extracted with R and C, reltol 2e-3 stopped the DAC and rotation pairs with a time step too small at r_p0 (at 116.0 us and 95.06 us), where reltol 1e-3 completed all four. With the opamp1 of commit 7d3a98e (mirrors in equal fingers, C only) reltol 2e-3 stopped the step and DAC pairs at ff the same way, at 73.05 us and 114.65 us, in ``signoff run signoff/integrator1.toml``. The step pair's deck of that run, rerun by hand at ff, stopped again at 73.05 us with the largest Gear order cut to 2, and completed in 137 s with the default reltol. A trial of all twelve spec decks of the clean-clone run of commit 6b9bc3a with reltol 2e-3 and abstol 1e-11 (a looser current tolerance for the floating plates) stopped the DAC pair at ff too, at 94.8 us on a node inside opamp1. So the decks now use ngspice's default solver and reltol with a largest step of 200 ns, the reference of the table above, at about 1.5 times the time of a run at reltol 2e-3 (spec stage 797 s against 534 s in the clean-clone CI runs of commits 6b9bc3a and f6a53ae).

R and C against C only
----------------------

signoff/integrator1.toml lists opamp1 with C only, because its wiring resistors double the cost of every Newton iteration (the review measured device load 46% and factorisation 44% of the time with R and C, against 82% and 7% with C only) and no R and C set-up of the 24 pair runs fits CI's two cores. opamp1's own R and C sign-off stands in signoff/opamp1.toml. The four pairs were run once with each extraction at tt, with the same decks and options (own runs of ``signoff sim signoff/integrator1.toml BENCH --corner tt`` at commit 2d4674d, ngspice's default reltol, the configuration's parasitics changed in a work tree):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - C only
     - R and C
     - Difference
   * - offset_cancellation
     - 1.0%
     - 0.4437%
     - 0.4455%
     - 0.002 points
   * - input_step
     - 1.0%
     - 0.0449%
     - 0.0498%
     - 0.005 points
   * - dac_step
     - 1.0%
     - 0.0488%
     - 0.0558%
     - 0.007 points
   * - rotation
     - 0.2%
     - 0.0307%
     - 0.0376%
     - 0.007 points

No figure moves by a tenth of its limit (0.1 points, 0.02 for rotation), so C only stands.

With the opamp1 of commit 7d3a98e (mirrors in equal fingers) the comparison was run again at tt with the default reltol: R and C from own runs of ``signoff sim signoff/integrator1.toml BENCH --corner tt`` in a work tree of that commit with the include of the next commit and parasitics = "rc", C only from the sign-off run of section Figures. Offset 0.4321% against 0.4484% (0.016 points), step 0.0642% against 0.0482% (0.016), DAC 0.0632% against 0.0428% (0.020) and rotation 0.0426% against 0.0449% (0.002), again all under a tenth of the limits. The four R and C runs took 16 to 19 minutes each, side by side with other runs on the machine. At reltol 2e-3 the offset and step pairs read 0.4411% and 0.1015% with R and C against 0.4325% and 0.0501% with C only, and the other two stopped (section Run time and solver). An R and C run took 1,300 to 1,530 s of processor time against 150 to 200 s with C only, but the R and C runs shared a loaded machine, so that ratio is not a clean figure. The comparison is repeated whenever opamp1 or the network changes.

Figures
-------

``signoff run signoff/integrator1.toml`` in the work tree of commit 7d3a98e with the default reltol (an own run on an 8-core machine, verdict SIGNOFF PASS) measured every row at the three corners, opamp1 extracted with C only (1847 fF of wiring). The spec stage took 448 s with the twelve runs side by side, on a machine that also ran four R and C runs of the next section. The switched-capacitor network has no layout, so its 130 kit devices a bench are simulated from the netlist of designs/integrator1.sizes.toml, and mismatch was not simulated. The earlier figures, from the run at commit 2d95728 with reltol 2e-3 and the opamp1 of its time, are given after the slash.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt, 27 C
     - ss, 85 C, wcs
     - ff, 0 C, bcs
   * - offset_cancellation
     - 1.0%
     - 0.448% / 0.432%
     - 0.403% / 0.404%
     - 0.485% / 0.495%
   * - input_step
     - 1.0%
     - 0.048% / 0.050%
     - 0.068% / 0.081%
     - 0.077% / 0.068%
   * - dac_step
     - 1.0%
     - 0.043% / 0.040%
     - 0.074% / 0.066%
     - 0.060% / 0.036%
   * - rotation
     - 0.2%
     - 0.045% / 0.032%
     - 0.040% / 0.039%
     - 0.053% / 0.034%

The step, DAC and rotation figures are a quarter to a third of those of the earlier six-copy bench (0.228%, 0.196% and 0.109% at tt), because their runs now end after 24 periods, where the differential output is about 1.5 V instead of 2 V. In the run at commit 2d95728 the largest deviations came in the period after an INV change, where opamp1 has to move each output across the whole differential output: at tt the step pair read -0.050% in period 21, after the change at period 20, and -0.003% to -0.04% elsewhere, the DAC pair -0.040% in period 17 and the rotation pair -0.032% in the window around period 13. The offset's part of the differential voltage across C_I reaches 18.70 to 18.79 mV at periods 4, 12, 20 and 28 and falls back to 0.081 mV at periods 8 and 32 and to 0.007 and 0.006 mV at periods 16 and 24, so the offset figure at tt is 0.081 / 18.79, as before. Cp / (6 C) alone would give 0.25%, and what makes up the rest was not traced.

No run of either sign-off, faults included, reported that XSPICE's time fell behind d_cosim's, and every run of the spec stage passed the post's timing check.

Faults
------

The sign-off reruns the pair of the row that each [[fault]] names at the three corners. In the run at commit 7d3a98e every fault was caught by that row (fault stage 446 s on the loaded machine), with the readings of the run at commit 2d95728 within 0.2 points:

.. list-table::
   :header-rows: 1

   * - Fault
     - Row named
     - Reading at tt, ss and ff
   * - tests/faults/invswap_no_exchange.patch
     - input_step
     - 200.01%: the 12 periods with INV high step by -61.5 mV against +61.5 mV expected
   * - tests/faults/invswap_no_dac_exchange.patch
     - dac_step
     - 99.64% to 99.70%
   * - tests/faults/rotate3_stuck.patch
     - rotation
     - 0.802% to 0.804%
   * - tests/faults/integrator1_inv_on_b_fall.patch
     - input_step
     - no figure: the post refused each run, whose B lost one or two of its 24 rising edges after INV first moved inside Bd

The last fault is caught by the timing check and not by a step error. In the smoke deck of the control (tests/cases/integrator1_control_cosim.sp, three periods with no analog load) its library moves INV half a fast cycle after B falls, with every phase in place, as the patch intends. In the integrator bench the same library lost a B pulse and a step pulse after INV first moved inside Bd, at all three corners, without any message from d_cosim. We did not find why. Its row fails, but the run does not show what a control that moves INV during the transfer does to the step.

An earlier version of this patch clocked fractal from ~b. Verilator then lists b before a among the library's outputs, d_cosim maps its ports in Verilator's order, and the bench's switch lines came out exchanged (A where B belongs). ``make control`` now compares the library's port order (inputs.h and outputs.h in Verilator's folder) with the d_cosim instance of the benches and refuses a library that differs (opsizer.cosim, tests/test_cosim.py). The patch now samples B with a flop.

The post script and its arithmetic were checked against the ideal second simulation (tests/test_integrator.py), where the step and DAC figures read below 0.01%, the offset figure 0.028% with 5 mV planted, and a stuck rotation +0.82% and -1.64%.
