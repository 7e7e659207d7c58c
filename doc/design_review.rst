Design review findings
======================

These failing cases were found before any design work, by reading the specification and the intended circuit of opamp1. The table keeps each case with the fix in our design and the test or run that covers it. A case marked open has a fix on paper but not yet a test that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A noise bench with unity feedback through resistors reads the resistor noise (about 260 nV/rtHz at 1 MOhm), so input_noise fails for any opamp.
     - high
     - benches/noise.sp runs .noise in the open-loop set-up of the ac bench, with the source at the opamp inputs. The 1 GOhm hold resistors are shorted at 100 kHz by the 1 kF capacitors.
     - input_noise row of signoff/opamp1.toml at every corner; tests/test_benches.py runs the bench on a stand-in with one known 10 kOhm resistor and reads its 4kTR density.
   * - 2
     - A common-mode probe at the sense node lies inside the extracted cell, where no deck can insert a source.
     - high
     - The error-amplifier output and the load gates are the pins cmfb_out and cmfb_in. Every bench joins them with a wire, cmloop with its probe.
     - cmloop bench, the cmfb rows, and LVS of both pins.
   * - 3
     - With Ahuja compensation and gmc close to gm1 the loop gain crosses 0 dB a second time near 30 MHz, which a first-crossing phase margin misses.
     - high
     - The cascode runs at 24 uA against 14 uA in the input device, and the design step widens it until its gm alone is 2.2 x gm1 or more at every point. The loop bench reports the smallest margin over every 0 dB crossing.
     - loop bench with opsizer.loopgain, the phase_margin and gain_margin rows, and tests/test_loopgain.py (two crossings in both orders).
   * - 4
     - The common-mode correction enters at the first-stage output, where the Ahuja path has a left-half-plane zero. A large loop constant K gives a second crossing near 35 MHz.
     - high
     - The design step predicts K of 29 uS per side at tt, 27 C against 0.13 x gmc of 68 uS, and reports any point where K exceeds it. The error amplifier's output is a diode node whose pole (near 1.8 MHz) lies above the 0.5 MHz crossover.
     - cmloop bench, cmfb_phase_margin and cmfb_gain_margin rows.
   * - 5
     - CI wrote the refined sizes and the LEF into committed paths, so the rebuilt check compared a file with itself.
     - high
     - Every make target writes under build/. Only ``make promote``, a hand target, copies into cells/ and lef/.
     - the two [[rebuilt]] entries, and .ci/run, which fails when ``git status`` is not clean after ``make test``.
   * - 6
     - The Ahuja capacitor halved left the phase margin near 80 degrees in a design sized by the Miller rule, so the fault would be missed.
     - medium
     - The design step sizes the second stage by the Ahuja pole pair and the margin targets, not the Miller rule: 6.5 uA with gm2 of 27 uS. It predicts 47 to 53 deg at Cc / 2.
     - the [[fault]] tests/faults/ahuja_cap_halved.patch, which failed phase_margin at all nine points (52.3 to 57.7 deg after extraction).
   * - 7
     - The gm/ID tables held no noise data, so no noise tolerance could both pass an honest prediction and fail a halved gm1.
     - medium
     - gmid runs .noise on each device for the thermal and flicker terms, and the design step predicts noise from them.
     - tests/test_agreement.py: noise predicted within 1.01 times in power at tt, 27 C, and a halved gm1 fails at 2.8 times.
   * - 8
     - The guard-ring check required a closed Cont ring, which no DRC-clean layout has.
     - medium
     - Closed rings of Activ, pSD and Metal1, and contacts along every side at 2 um pitch or less.
     - tests/test_guardring.py: clean ring, a gap in each layer, one side's contacts missing, contacts just past and just under the pitch, missing cell, missing and garbled GDS, and the real layout.
   * - 9
     - A 7.5 um finger divided by 4 is off the 10 nm grid, so the shrunk-pair fault would fail DRC or LVS first.
     - medium
     - Input-pair fingers are a multiple of 40 nm and 1.2 um or more (8 um today). opsizer refuses a sizes file that breaks this.
     - tests/test_netlist.py, input-pair finger cases on both sides of each limit, and the [[fault]] tests/faults/input_pair_quarter.patch (2 um fingers), which builds, passes drc and lvs, and fails input_noise.
   * - 10
     - A modulator configuration without locked limits or pending rows would fail CI on any unmet mixed-signal figure.
     - medium
     - The mixed-signal runs stay own checks under the adc:sim rows until their limits are locked.
     - the adc:sim rows of signoff/pending.

Smaller points from the same review: the transistor-level offset check samples at periods 8, 16, 24 and 32; the trnoise check estimates the density from a transient of the sized source; Cc follows its own formula; refine keeps every row at its target and minimises the current. These parts are not built yet and stand in signoff/pending.

Second review
-------------

A second reading, before the switched-capacitor work, found two cases in the control. The first concerns the transistor-level integrator run, and the integrator1 bench now covers it. The second is met by the control logic.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - No.
     - Failing case
     - Rule for the part
     - Status
   * - 2.1
     - The transistor-level integrator run applies only an opamp offset. If invswap swaps the opamp terminals but does not exchange Ad and Bd, the input charge also changes sign with INV and cancels at periods 8, 16, 24 and 32 together with the offset, so the converter loses its input and the check still passes. A wrong capacitor role in rotate3 (a gain other than 2/3) is just as invisible.
     - The integrator run also applies a 100 mV DC input, and checks that every period's step, less the offset part, has one sign and the 2/3 gain, for both INV states and all three rotation positions.
     - covered: the step_pair bench and the input_step row, 0.050%, 0.081% and 0.068% at tt, ss and ff (the clean-clone CI run at commit f6a53ae, opamp1 extracted with C only). Both INV states and all three rotation positions must come among the judged periods. With tests/faults/invswap_no_exchange.patch the row read 200.0% at the three corners in the fault stage of that run (12 periods of the wrong sign), and the same fault fails the Icarus bench of the integrator's control (tests/test_rtl_control.py).
   * - 2.2
     - A hold counter that changes INV on the edge that ends phase B lets invswap exchange Ad and Bd while the input capacitor is still connected, which integrates up to 2 x C x Vin of wrong charge at each of the 23 INV changes of a conversion (S3, L0 = 64, N = 2048). Each module passes its own test.
     - INV changes only while A, B, Ad and Bd are all low. A joint RTL bench of fractal, phases and invswap asserts this at every INV change.
     - fixed: phases gives a step strobe inside the all-low gap and fractal moves only on it. rtl/tb/control_tb.v asserts the gap at every INV change over two conversions (S3, L0 = 64, N = 2048), and fails with either planted fault (tests/faults/inv_clock_rising.patch, tests/faults/inv_on_b_fall.patch). At transistor level the same hazard planted in the integrator's control (tests/faults/integrator1_inv_on_b_fall.patch) gives steps of the wrong sign in 28 periods, so input_step has no figure, and an offset residue of 1.69% at tt on the extracted netlist (own run, doc/integrator1.rst section Faults).

The built design
----------------

These cases were found in the signed-off design, by simulation of the schematic and of the R and C extracted netlist. Each was fixed at its root, and the table names the check that now holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - B1
     - After R and C extraction the common-mode loop gain read -180 deg at 10 mHz, so cmloop gave no margin at any point. The error amplifier's steered current and the second stage's current flowed through vdd and vss wire shared with the bias diodes, which closed a positive common-mode loop of about 48 dB that the probe does not break.
     - The layout draws each supply as branches that meet only at the pin: the output stage and the error amplifier on branches of their own, the bias diodes with the devices they feed on the core branch, with 2 um trunks and via arrays.
     - cmloop bench from 10 mHz up and the cmfb_phase_margin and cmfb_gain_margin rows at nine points after R and C extraction; opsizer.loopgain refuses a loop gain that starts at -180 deg.
   * - B2
     - The loop bench reached its operating point only through ngspice's transient fallback, after failed gmin and source stepping, and on the first R and C netlist that fallback failed at tt, 0 C. Its starting guesses covered the signal path but not the bias and error-amplifier nodes. With only some of those added, gmin stepping at ss, 0 C once ended on a false solution with etail above 2 kV.
     - benches/opamp1.nodeset gives starting guesses for the signal, bias and error-amplifier nodes, and every bench includes it.
     - the run logs of the sign-off at commit 813d869: no gmin, source or transient stepping in any operating point but the first one of the swing bench at ss and ff and the one at t = 0 of the ramp benches, where vdd is 0 V (dynamic gmin stepping, completed); signoff gave no fallback note. Since the swing bench starts from benches/opamp1.nodeset, the clean-clone CI run at commit f6a53ae shows stepping only at t = 0 of four ramp runs (completed).
   * - B3
     - The extracted netlist had 28.5 uV of differential output in unity feedback without mismatch, from the same shared supply wire.
     - the supply branches of B1.
     - an own run of the extracted netlist at tt, 27 C reads 0.01 uV; not judged by a row.
   * - B4
     - The error-amplifier tail XE0 kept 18 mV of vds above vdss at ss, 85 C, because the 1/8 um pair needed about 1.34 V of Vgs.
     - The pair is 4/8 um with one tail per side and an rppd string between the two sources, which keeps its transconductance and the loop constant K where they were. The design step reports vds - vdss of every device meant to be in saturation at every point and refuses a design below 100 mV.
     - the design step (tests/test_design.py: values just past and inside the bound in both orders, a missing device, garbled lines, and the old pair refused with exit 1 and no output file).
   * - B5
     - With a 1 ms supply ramp the outputs oscillated by up to 0.42 V while vdd passed 1.7 to 2.5 V, and runs stopped with a time step too small near ibias. vcn stayed within 0.23 V of vdd while XB5 could not feed its diodes, so the nMOS cascodes were in triode and both loops lost their margin.
     - XB8 holds vcn within one pMOS Vsg of vcp while the supply ramps and is off at 3.3 V.
     - the powerup_slow and powerup_slow_vcm benches at nine points, powerup_fast and powerup_late_bias at three, and their own rows in signoff/opamp1.toml.
   * - B6
     - The input common-mode range was not written down.
     - not a fault: the sizing notes give it from ``make input-range``.
     - tests/test_input_range.py compares the edges at tt, 27 C with a hand estimate from the operating point.
   * - B7
     - In the first common-centroid layout (commit 6d7b072) the phase margin after extraction fell from 70.2 to 61.0 deg at ff, 27 C. The trunks of o1p and o1n ran side by side, with 19.3 fF between them and 12.3 fF from each to the opposite output. With the coupling capacitors of o1p and o1n removed from a copy of that extracted netlist, the loop bench read 70.5 deg.
     - o1p, o1n, the outputs, xp, xn, pp and pn keep an empty trunk column on each side, and crossings of a pair lie in two bands with an empty lane between them. The pMOS cascodes sit next to the nMOS cascodes, which shortens o1p and o1n.
     - the phase_margin row after R and C extraction, and ``opsizer symmetry`` on o1p/o1n (figures in the sizing notes, section Layout).
   * - B8
     - Unity feedback at ss, 0 C has a second operating point with both outputs near 0.98 V, where the first stage is starved. The design step's saturation run found it when it started without guesses, and reported the margins of that state.
     - The saturation run includes benches/opamp1.nodeset, like every bench, and the design and refine steps refuse an operating point whose outputs are more than a small window from vcm.
     - tests/test_design.py (an operating point off vcm is refused); the powerup benches start from zero and settle at vcm at every point.

Third review
------------

The third reading covered the transistor-level integrator and the refine step before work on them. Its five cases shaped the locked integrator1 rows and the refine comparison.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 3.1
     - An offset row on the integrator output reads S(n) x 5 mV directly, 25% at period 8 for g = 0.25, so a correct integrator fails.
     - The row judges the voltage across the integrating capacitors (output less summing node, integrator side of the swap). Each summing node keeps its parasitic under 6% of one input capacitor (1.41% to 1.57% over the three corners, doc/integrator1.rst).
     - the offset_pair bench and the offset_cancellation row: 0.432%, 0.404% and 0.495% at tt, ss and ff (the clean-clone CI run at commit f6a53ae, opamp1 extracted with C only). tests/test_integrator.py runs the ideal second simulation: a 5 mV offset reads 0.028%, and e(4) agrees with 4 x 3 C / C_I x 5 mV by hand within 10%.
   * - 3.2
     - Run pairs with equal DAC charge cannot see an invswap that leaves the DAC switches unexchanged.
     - A DAC pair (bit +1 and -1, 60 mV) and the dac_step row against 3 C / C_I x Vdac. invswap drives the DAC switches from switch_dac, Bd with INV low and Ad with INV high.
     - the dac_pair bench and the dac_step row: 0.040%, 0.066% and 0.036% at tt, ss and ff in the same run. With the fault tests/faults/invswap_no_dac_exchange.patch the row read 99.5% to 99.7% at the three corners in its fault stage. The fault also fails the Icarus bench of the control, and the ideal deck without the DAC exchange reads past the row's limit.
   * - 3.3
     - With equal capacitors a rotate3 stuck at one position is invisible.
     - A bench variant (integrator1_large) with one input capacitor per side 5% larger, and the rotation row on the mean of three periods.
     - the rotation_pair bench and row: 0.032%, 0.039% and 0.034% at tt, ss and ff in the same run. With the fault tests/faults/rotate3_stuck.patch the row read 0.801% to 0.804% at the three corners in its fault stage. In the ideal deck a stuck rotation reads +0.82% and -1.64% (tests/test_integrator.py), and the fault fails the Icarus bench of the control.
   * - 3.4
     - The integrator1 line of the CI budget held 48 transients of about 25 s each, far too few time points.
     - Time one run first and set the budget from it.
     - timed and in CI: see case 4.3 of the fourth review, which replaced the one six-pair bench by four pair benches.
   * - 3.5
     - The refine comparison was undefined: evaluations of different cost, an infeasible blind result read as a win, one seed, area as a second objective.
     - Both optimisers are budgeted in ngspice runs and report the least current that meets every target at every point, or none with the worst margin, over three seeds, with area as the tie-break.
     - the comparison table of the sizing notes (section Refine step), from 16 batches a run at seeds 1 to 3.

Fourth review
-------------

The fourth reading covered the behavioural loop, the opamp model and the cost of the integrator1 sign-off, with measurements of the integrator1 bench made at the same review. Three of its cases concern what is built now. The others stand with the blocks they concern, which are not built yet and are listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 4.3
     - The integrator1 sign-off, 24 pair runs at about 7.4 minutes each on the R and C netlist, could not fit the CI budget of two cores.
     - One bench per row, each with only its run pair, so a fault reruns one pair. The step, DAC and rotation benches run the 24 periods that their rows need. opamp1 is listed with C only, and reltol 2e-3 was kept after the solver measurements. The budget line is 20 minutes.
     - the clean-clone ``.ci/run`` at commit f6a53ae on 2 idle cores (doc/ci_budget.rst): ``signoff run signoff/integrator1.toml`` took 1041 s against the 20-minute line, SIGNOFF PASS with all four faults caught, 70 to 100 s a pair run. A second such run, of commit b2560b0, took 1448 s, 4.1 minutes over the line, with the same time points and figures, and the whole CI run still ended in 46 minutes. The four figures with R and C and with C only at tt lie within 0.007 percentage points of each other (doc/integrator1.rst, section R and C against C only).
   * - 4.7
     - No opamp1 bench printed slew rate, common-mode bandwidth or input capacitance, so the model's generator could not take them from values.csv.
     - Own benches (benches/step.sp, cm_bandwidth.sp, input_cap.sp) measure them on the extracted netlist at the nine points (``make characterise``), and the parameter file names the run and the files it came from.
     - models/opamp1.params.toml, generated by ``make model-params`` from the sign-off run of commit 7d3a98e and the characterisation of its extracted netlist; tests/test_model_params.py (a missing point, figure or file and a garbled file stop the generator); ``make model-check`` in ``make test``, where every figure but the 0.1% settling agrees with the extracted netlist (doc/opamp1_model.rst, settling listed in signoff/pending).
   * - 4.9
     - d_cosim changed its outputs 1 ns after an event, inside a time step, and after a rejected step the control ran one fast cycle early.
     - The control's output delay is 250 ns, longer than the 200 ns largest step, and the post refuses a run whose A, B or step edges leave the grid of the control's parameters by a quarter of a fast cycle.
     - the timing check of opsizer.integrator, which every post runs before it reads a figure. tests/test_integrator.py plants a slip of one fast cycle at the first, a middle and the last period, periods a cycle short and a cycle long, a phase that stops, and a first edge 0.24 and 0.26 cycles off either way, and the slips and the 0.26 cycle edges are refused. In ``signoff run signoff/integrator1.toml`` at commit 2d95728 every spec run passed the check and no run, faults included, reported that XSPICE's time fell behind d_cosim's (doc/integrator1.rst, section Control timing).

Common mode after extraction
----------------------------

A review run of commit f8115e7 read the output common mode of opamp1 after R and C extraction 34 to 45 mV above vcm at the nine points, against 5 to 7 mV on the schematic, and an operating point at ss, 0 C that drew 5 uA more than the other decks. Its cases and what covers each:

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - C1
     - The output common mode sat +40.8 mV from vcm at tt, 27 C after extraction. The floorplan split 20 devices into narrower fingers than the netlist gave, so the mirrors mixed 1 and 2 um nMOS fingers and 2 and 4 um pMOS fingers, and the narrow-width effect moved their ratios. A schematic with the layout's fingers read +40.7 mV, the extracted netlist +40.7 mV.
     - Every mirror is a count of equal fingers (nMOS 1/4 um, pMOS 2/4 um). The tail is spread over both nMOS row pairs and the fixed loads sit in the pMOS cascode rows, which keeps the layout at 26873 um^2.
     - the own row output_common_mode (within 20 mV at the nine points): +3.50 to +7.90 mV in ``signoff run signoff/opamp1.toml`` at commit 7d3a98e, SIGNOFF PASS (the sizing notes, section Output common mode).
   * - C2
     - The schematic did not draw the fingers that the layout drew, so no schematic run could predict the extracted one.
     - The sizes file gives every device's finger count, the netlist renders it, and the layout draws exactly those fingers and refuses a pair device with an odd count.
     - ``make fingers`` and tests/test_fingers.py: Magic's extraction of the GDS matched finger by finger to the netlist. On the layout of commit 2ae9d88 it named exactly the 20 split devices; on the current layout all 86 devices match. Its own tests change one device's finger count and one device's width in a small netlist, in both orders, and each fails, and on the real design a netlist with the finger count of XE3, XT or XFN changed names that device alone.
   * - C3
     - The design step read gm/ID tables of 10 um fingers only, so its operating points were off for the 1 and 2 um fingers in use.
     - ``opsizer gmid`` also sweeps 0.5, 1, 2 and 4 um fingers, and the design step looks each device up at its finger width.
     - tests/test_gmid.py compares the lookup at 1, 1.5 and 2 um with direct ngspice operating points (current within 0.6%); the prediction-agreement test stays within every tolerance (DC gain now 0.6 dB from the schematic, 1.2 dB before).
   * - C4
     - 7 of 30 mismatch samples at tt, 27 C had the output common mode more than 50 mV from vcm.
     - C1 took the mean from +41 mV to +7 mV; the sigma stays about 11 mV.
     - the own row output_common_mode_mismatch (30 fixed-seed samples, within 50 mV): -13.8 to +29.5 mV, mean +7.0 mV, sigma 11.0 mV, in the same run.
   * - C5
     - An operating-point deck read 78.3 uA at ss, 0 C against 73.2 uA in others, with 5 uA in no channel and the internal bulk nodes of XRP and XRN at -9.4 mV.
     - not a fault of the circuit: with guesses on the outputs and cmfb only, ngspice fell back to its transient operating point, whose branch currents still hold the displacement current of its last step. Newton from that point, and every supply ramp, reach the one state at 3.3 V. Two states exist only between 1.21 and 1.25 V of supply.
     - own decks run by hand, given in the sizing notes (section Operating points). Every bench starts from benches/opamp1.nodeset, and no log of the sign-off run at commit 7d3a98e holds the transient fallback. The power-up rows end at vcm at every point.
