opamp1 sizing
=============

opamp1 is the first-integrator opamp of the incremental converter: a fully differential two-stage amplifier from 3.3 V with thick-oxide devices only, rppd resistors and cap_cmim capacitors. Its sizes in designs/opamp1.sizes.toml come from the design step (``opsizer design``), promoted with ``make promote-design``. It is signed off after R and C extraction at nine points (tt, ss and ff at 0, 27 and 85 C, with the wcs and bcs passives at ss and ff).

The table gives the worst figure of every row after extraction, from the sign-off run inside ``.ci/run`` on a clean clone of commit 813d869 on 2 cores (SIGNOFF PASS).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - dc_gain
     - 90 dB or more
     - 100.8 dB
     - ff, 85 C
   * - unity_gain_bandwidth
     - 3 MHz or more
     - 3.61 MHz
     - ss, 85 C
   * - phase_margin
     - 60 deg or more
     - 70.2 deg
     - ff, 27 C
   * - gain_margin
     - 6 dB or more
     - 10.1 dB
     - ff, 85 C
   * - input_noise
     - 25 nV/rtHz or less
     - 19.8 nV/rtHz
     - ss, 85 C
   * - cmfb_phase_margin
     - 45 deg or more
     - 68.0 deg
     - ff, 85 C
   * - cmfb_gain_margin
     - 6 dB or more
     - 12.6 dB
     - ff, 85 C
   * - supply_current
     - 100 uA or less
     - 73.6 uA
     - ff, 85 C
   * - offset_sigma (stretch)
     - 1 mV or less
     - 0.926 mV
     - tt, 27 C, sigma of 30 samples
   * - area (stretch)
     - 30000 um2 or less
     - 29477 um2
     - bounding box
   * - output_swing (stretch)
     - 4 V or more
     - 5.56 V
     - ff, 85 C

Circuit
-------

* The first stage is a telescopic cascode. The nMOS input pair (XIP, XIN, W/L = 85.44/2 um in 12 fingers of 7.12 um) sits on a 28 uA tail (XT). Each cascode source (xp, xn) has a long-channel nMOS sink of 10 uA (XSP, XSN), so the nMOS cascodes (XCP, XCN, 79.04/0.6 um) carry 24 uA against 14 uA in the input devices. The load on each side is a pMOS cascode (XPCP, XPCN) on two parallel pMOS sources: a fixed one of 8 uA (XLP, XLN, gate vbp) and one of 16 uA set by the common-mode loop (XFP, XFN, gate cmfb_in).
* The second stage is a pMOS common-source device (XOP, XON, 2/1 um) with an nMOS sink of 6 uA (XKP, XKN).
* The Ahuja capacitors (two cap_cmim of 52.9 um x 52.9 um per side, 8.4 pF) run from each output to the cascode source on the same side.
* Sixteen straight rppd segments per side (0.5 um x 50 um each, 413 kOhm per side at the typical corner) take the output common mode to node cm.
* The error amplifier compares cm with vcm. Its pair (XE1, XE2, 4/8 um) has one 2 uA tail per side (XE0, XE5), and the two sources are joined by a string of twelve rppd segments (0.5 um x 25 um, about 160 kOhm). No current flows in the string at balance, so the pair keeps the headroom of a wide device while the string sets its transconductance. The output is the diode XE4, which leaves the cell on cmfb_out and is mirrored eight times into the CMFB half of the loads through cmfb_in.
* The negative conductance is the cross-coupled pair XNP, XNN with 0.5 uA tails (XGP, XGN). Their sources are joined through two triode devices XRP, XRN (0.5 um x 79 um, gate on vdd), which set its size.
* All bias comes from ibias (2 uA into the diode XB0). XB1/XB2 make vbp, XB3/XB4 make the pMOS cascode gate vcp, and XB5 feeds the two stacked diodes XB6/XB7 that make the nMOS cascode gate vcn. XB8 (40/1 um) holds vcn within one pMOS Vsg of vcp while the supply ramps, and is off at 3.3 V.

.. list-table:: branch currents
   :header-rows: 1

   * - Branch
     - Current (uA)
   * - reference and three bias branches
     - 2 + 3 x 2
   * - input pair tail
     - 28
   * - cascode-source sinks
     - 2 x 10
   * - second stage (sink 6, negative-conductance tail 0.5)
     - 2 x 6.5
   * - error amplifier tails
     - 2 x 2
   * - total
     - 73

The supply current after extraction is 73.4 to 73.6 uA over the nine points, against the 100 uA limit.

After extraction
----------------

The layout is clean in the kit's DRC and matches the schematic in LVS. Its bounding box is 29477 um^2. signoff extracts wiring resistance and capacitance and runs every bench on that netlist. The table gives the design step's prediction beside the extracted figure at each point, from the same run.

.. list-table:: predicted / after extraction
   :header-rows: 1

   * - Point
     - gain (dB)
     - UGB (MHz)
     - PM (deg)
     - GM (dB)
     - noise (nV/rtHz)
     - CM PM (deg)
     - CM GM (dB)
     - IDD (uA)
   * - tt, 0 C
     - 106.4 / 104.7
     - 4.80 / 4.79
     - 68.1 / 71.5
     - 10.3 / 10.5
     - 15.9 / 15.8
     - 70.4 / 72.3
     - 11.4 / 14.1
     - 73.0 / 73.5
   * - tt, 27 C
     - 105.1 / 103.9
     - 4.56 / 4.55
     - 68.2 / 71.4
     - 10.3 / 10.4
     - 17.0 / 16.9
     - 70.2 / 71.9
     - 11.3 / 13.9
     - 73.0 / 73.5
   * - tt, 85 C
     - 102.9 / 102.2
     - 4.06 / 4.06
     - 68.5 / 71.4
     - 10.2 / 10.4
     - 19.6 / 19.4
     - 69.7 / 71.4
     - 10.9 / 13.6
     - 73.0 / 73.5
   * - ss, 0 C
     - 107.3 / 105.8
     - 4.28 / 4.26
     - 69.3 / 72.3
     - 10.5 / 10.7
     - 16.2 / 16.1
     - 73.2 / 74.7
     - 12.4 / 15.1
     - 73.0 / 73.4
   * - ss, 27 C
     - 106.0 / 104.9
     - 4.07 / 4.04
     - 69.3 / 72.3
     - 10.4 / 10.7
     - 17.4 / 17.3
     - 72.9 / 74.5
     - 12.2 / 14.9
     - 73.0 / 73.4
   * - ss, 85 C
     - 103.8 / 103.3
     - 3.62 / 3.61
     - 69.7 / 72.3
     - 10.4 / 10.7
     - 20.0 / 19.8
     - 72.6 / 74.0
     - 11.9 / 14.5
     - 73.0 / 73.4
   * - ff, 0 C
     - 105.4 / 103.4
     - 5.45 / 5.44
     - 66.4 / 70.3
     - 10.1 / 10.2
     - 15.6 / 15.5
     - 66.9 / 69.1
     - 10.3 / 13.1
     - 73.0 / 73.6
   * - ff, 27 C
     - 104.2 / 102.5
     - 5.17 / 5.16
     - 66.5 / 70.2
     - 10.1 / 10.1
     - 16.7 / 16.6
     - 66.6 / 68.7
     - 10.2 / 12.9
     - 73.0 / 73.6
   * - ff, 85 C
     - 101.9 / 100.8
     - 4.62 / 4.61
     - 66.8 / 70.3
     - 10.0 / 10.1
     - 19.2 / 19.0
     - 66.0 / 68.0
     - 9.9 / 12.6
     - 73.0 / 73.6
   * - limit
     - 90 or more
     - 3 or more
     - 60 or more
     - 6 or more
     - 25 or less
     - 45 or more
     - 6 or more
     - 100 or less

Every bench reaches its operating point by Newton's method from the starting guesses in benches/opamp1.nodeset, at every point, without gmin or source stepping and without the transient fallback. Two kinds of operating point take ngspice's dynamic gmin stepping instead, which completes: the first one of the swing bench at the ss and ff corners, and the one at t = 0 of the four ramp benches, where vdd is still 0 V. The powerup bench starts from zero with ``uic``. The guesses must cover the bias and error-amplifier nodes as well as the signal path. With the bias nodes (vbp, vcp, vcn and the pMOS load nodes) left out, gmin stepping in the loop bench at ss, 0 C once ended on a false solution with etail above 2 kV.

Supply wiring and the common-mode loop
--------------------------------------

The first layout routed vdd and vss as one net each, with single vias and 0.26 um wires. After R and C extraction the common-mode loop gain read -180 deg at 10 mHz (74 dB), where the C-only netlist read 123 dB at -1.6 deg. The loop probe sits between cmfb_out and cmfb_in, so any other path from the output common mode back into the first-stage currents is not broken by it. On the RC netlist there were two such paths, both through shared supply wire:

* The error amplifier steers up to its whole tail current between XE3 and XE4, whose sources shared vdd pieces with the bias diodes XB2 (vbp) and XB5 (vcn). The steered current moved those pieces against the loads they feed.
* The error-amplifier tail shared vss with XB1 and XB3 in the tail row, and the second stage's current changed with the output common mode through the output conductance of its sinks.

Together these closed a second, positive common-mode loop of about 48 dB around the CMFB. An open-loop run at 10 mHz on the extracted netlist (tt, 27 C, our own deck with the CMFB path broken by 1e12 H) read the forward gain from cmfb_in to the output common mode at 83.6 dB with its sign reversed. With the sources of XOP, XON, XKP, XKN, XGP, XGN, XE0, XE3 and XE4 moved onto the ideal supply pins in a copy of that netlist, it read 132.3 dB with the right sign, as the C-only netlist does, although every other wiring resistor stayed.

The layout now draws each supply as branches that meet only at the pin. The output stage (XOP, XON, XKP, XKN, XGP, XGN) and the error amplifier (XE0, XE5, XE3, XE4) have branches of their own, and the bias diodes sit on the core branch with the devices they feed. Each branch has a 2 um Metal4 trunk and rails of two track widths with via arrays, and the trunks end on a Metal5 bar that carries the pin label. Gates tied to vdd and the clamp XB8, which carry no current at the operating point, are drawn as signal wires. In the run above the common-mode loop gain at 10 mHz is 121.6 dB at -1.6 deg at tt, 27 C (121.0 to 121.9 dB at the other corners' extremes), and the cmloop bench reads its margins from 10 mHz up at every point (table above). The same change took the differential output of the extracted netlist in unity feedback from 28.5 uV to 0.01 uV at tt, 27 C, without mismatch.

Operating points
----------------

The design step runs one ngspice operating point per point on the rendered netlist (unity feedback, outputs at vcm) and writes vds - vdss of every device meant to be in saturation (all but XRP and XRN) into the sizes file. It refuses a design with a value under the target saturation_margin_mv of designs/opamp1.toml, 100 mV. The smallest value is 141.9 mV (XLP at ff, 0 C). The error-amplifier tails keep 286 mV at ss, 85 C, where the first error pair (1/8 um on one shared tail) left 18 mV.

A wider pair alone would have raised the loop constant K of the common-mode loop: at 2/8 um the predicted CM gain margin was 5.95 dB and at 4/8 um 3.57 dB. With the degeneration string K is 20.2 to 25.3 uS over the nine points (0.13 x gmc is 69 to 86 uS), and the predicted CM margins are 66.0 to 73.2 deg and 9.9 to 12.4 dB.

Power-up
--------

The powerup bench ramps vdd and vcm from 0 in 10 us with the opamp in unity feedback, then pulls outp towards vdd and outn towards ground through 10 kOhm from 20 to 30 us, and reads the outputs 19 to 29 us after release. Its own rows (powerup_differential at most 10 mV, powerup_common_mode within 50 mV of vcm) show that the negative conductance leaves no latched state. It runs at reltol = 1e-4, because at the default ngspice stopped with a time step too small just after the release at three points, although the outputs settle within 3 us.

With a 1 ms supply ramp the first circuit oscillated differentially near 1.4 MHz by up to 0.42 V while vdd passed 1.7 to 2.5 V, and several runs stopped with a time step too small inside the oscillation. The cause was vcn. Its two stacked diodes want about 2.3 V, and while XB5 cannot yet feed them vcn stays within 0.06 to 0.23 V of vdd. The nMOS cascodes are then in triode from about 1.9 to 2.6 V of supply (XCP at -0.20 V of vds - vdss at 2.0 V, tt, 27 C), gmc / gm1 falls to 0.64 to 1.37, and with the supply held in that range the differential loop reaches -180 deg with 3.4 to 16 dB of gain left and the common-mode loop has -9 to +5 deg of margin. The negative conductance is not the cause: with the triode gates on vdd, Gneg / (GR + Gout) stays below 0.24 up to 2.5 V.

XB8 holds vcn no more than one pMOS Vsg above vcp, 0.51 to 0.55 V below vdd during the ramp, and carries at most 0.2 nA at 3.3 V. These figures, and the ones that follow, were read on the schematic of the first error amplifier with XB8 added. With the supply held, the differential loop keeps at least 69.5 deg and 10.6 dB from 1.9 V up at tt, 27 C, and the 1 ms ramp reads 0.25 to 0.28 mV of differential output at all nine points with 20 nA kicks, where it read 250 to 340 mV without XB8. At 3.3 V the clamp moves the loop phase margin by 0.2 deg or less.

Four benches hold the ramps, each with ibias from its own 3.3 V supply, because an ideal source from vdd would keep forcing 2 uA into the reference while vdd is near 0 V:

.. list-table::
   :header-rows: 1

   * - Bench
     - Case
     - Points
     - Worst after extraction
   * - powerup_slow
     - 1 ms ramp, ibias and vcm present, 20 nA kicks every 25 us from vdd = 1.57 V
     - nine
     - 0.27 mV during the ramp
   * - powerup_slow_vcm
     - the same with vcm ramped along
     - nine
     - 0.16 mV during the ramp
   * - powerup_fast
     - 1 us ramp, ibias present
     - tt 27 C, ss 85 C, ff 0 C
     - 1.4e-05 mV at the end
   * - powerup_late_bias
     - 1 us ramp, ibias switched on 20 us later
     - tt 27 C, ss 85 C, ff 0 C
     - 1.4e-05 mV at the end

The 1 us cases end in the same state as the powerup bench, which runs at all nine points, so they run at the three corners only. The slow ramps run at all nine points, because the window where the cascodes are starved moves with both thresholds.

Offset, swing and noise
-----------------------

The offset bench reads the differential output in unity feedback of one mismatch sample. Over the 30 fixed-seed samples of the offset_sigma row at tt, 27 C after extraction, the mean is -0.206 mV, the sigma 0.926 mV (sample standard deviation) and the worst sample -2.310 mV. On the schematic (``signoff sim signoff/opamp1.toml offset --samples 30 --schematic`` at the same commit) the same seeds gave a mean of -0.094 mV, a sigma of 0.715 mV and a worst sample of +1.471 mV. The extracted netlist draws each finger as a device of its own, so the mismatch draws of the two netlists are not the same numbers. The row is a stretch row at 1 mV and is met, with little margin.

The swing bench steps the DC differential output of the open-loop set-up and reads the incremental gain at 1 Hz, bisecting each edge of the range where it stays at or above 80 dB to 7.8 mV. The range is 5.56 to 5.72 V over the nine points. In runs on the schematic at tt 27 C, ss 85 C and ff 0 C, XOP leaves saturation first at the upper edge, at about 2.6 V of differential output, and the gain crosses 80 dB near 2.84 V as XKN and XGN reach their saturation voltage. The lower edge mirrors it.

The noise bench reads the input-referred density at 10 Hz, 1 kHz and 100 kHz in the open-loop set-up. At tt, 27 C after extraction it reads 981 nV/rtHz at 10 Hz, 92.3 nV/rtHz at 1 kHz and 16.9 nV/rtHz at 100 kHz. Fitted as W + K / f through the 1 kHz and 100 kHz figures, the flicker part equals the white floor of about 14 nV/rtHz near 41 kHz.

Input common-mode range
-----------------------

``make input-range`` sweeps the input common mode of the schematic outwards from vcm at each point, in unity feedback with the outputs held at vcm by the common-mode loop, and reports where the input pair, the tail, the cascodes or the sinks first reach vds = vdss. On the netlist of commit 813d869 it read:

.. list-table::
   :header-rows: 1

   * - Point
     - Lower edge (V)
     - Upper edge (V)
   * - tt, 0 C
     - 0.979
     - 2.207
   * - tt, 27 C
     - 0.973
     - 2.188
   * - tt, 85 C
     - 0.959
     - 2.148
   * - ss, 0 C
     - 1.031
     - 2.329
   * - ss, 27 C
     - 1.025
     - 2.310
   * - ss, 85 C
     - 1.012
     - 2.271
   * - ff, 0 C
     - 0.924
     - 2.081
   * - ff, 27 C
     - 0.918
     - 2.061
   * - ff, 85 C
     - 0.905
     - 2.019

So the input common mode may lie between 1.03 V (tail, ss, 0 C) and 2.02 V (input pair, ff, 85 C). Swept from a starved tail upwards instead of from vcm, the outputs stay in a second state with their common mode near 1 V until the input common mode passes about 1.1 V, so the inputs must not start below that.

Design step
-----------

``opsizer design designs/opamp1.toml signoff/opamp1.limits.toml build/gmid build/opamp1/design.toml`` keeps the topology, the branch currents and the unit devices, and chooses five sizes from the targets of designs/opamp1.toml. Every target lies at or inside its limit, and the step refuses one that does not.

.. list-table::
   :header-rows: 1

   * - Size
     - Chosen from
     - Result
   * - input pair width (12 fingers on a 40 nm grid, 80 um^2 or more)
     - noise of 20 nV/rtHz or less at every point
     - 85.44 um (7.12 um fingers), L = 2 um
   * - Ahuja capacitor (square cap_cmim units of 5 pF or less)
     - unity-gain frequency of 3.5 MHz or more at the slowest point
     - 2 x 52.9 um x 52.9 um per side, 8.4 pF
   * - cascode width (8 fingers)
     - gm of the cascode at least 2.2 x gm1 at every point, without its body transconductance
     - 79.04 um, L = 0.6 um
   * - triode length
     - Gneg at most half of GR at tt, 27 C
     - 79 um
   * - second-stage width
     - the smallest of a list that keeps 65 deg and 8 dB of margin at every point
     - 2 um, L = 1 um (gm2 of 27 uS at tt, 27 C)

Each device is looked up in the gm/ID tables at its branch current, with VDS and VSB from assumed node voltages (cascode source 1.38 V, pMOS load drain 2.85 V) and from the gate voltages found on the way. The capacitances are PSP's intrinsic values plus the gate overlaps and the drain junction. The sense and degeneration resistances and the cmim capacitance per um^2 come from a small ngspice run at each point. The predictions then come from four pieces:

* a three-node model of the differential half circuit (cascode source, first-stage output, output) with gm1, gm + gmb of the cascode, gm2, Cc, the Miller capacitance of the second stage and every conductance and capacitance on the three nodes; its response is the loop gain in unity feedback, read by opsizer.loopgain for the margins over every crossing;
* a six-node common-mode network with the shared cascode gates, driven by the CMFB current into the pMOS load node, with the degenerated error pair, its diode pole, the mirror into the CMFB loads and the RC of the sense string;
* input noise as the sum of 4kT gamma gm and gm^2 times the flicker density of the pair, the sinks and both pMOS loads, referred through gm1;
* the supply current as the sum of the branch currents.

The common-mode model needs the cascode gates. Both sides share vcn and vcp, which come from one diode stack each, so in common mode both cascodes pull them through Cgs and Cgd. A model with ideal cascode gates predicted 24.7 dB of CM gain margin where ngspice read 11.5 dB, and ngspice read 24.5 dB with 100 pF added from vcp to vdd and from vcn to ground.

The agreement test (tests/test_agreement.py) renders build/opamp1/design.toml and runs the ac, loop, cmloop, noise and supply benches on the schematic at tt, 27 C. At commit 813d869 it read:

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - ngspice, schematic
     - Tolerance
   * - dc_gain_db
     - 105.1
     - 103.9
     - 6 dB
   * - ugb_mhz
     - 4.56
     - 4.55
     - 2 times
   * - pm_deg
     - 68.2
     - 70.9
     - 10 deg
   * - gm_db
     - 10.3
     - 10.7
     - 3 dB
   * - vn_100k
     - 17.0
     - 17.0
     - 1.6 times in power
   * - idd_ua
     - 73.0
     - 73.5
     - 1.1 times
   * - cmfb_pm_deg
     - 70.2
     - 72.2
     - 10 deg
   * - cmfb_gm_db
     - 11.3
     - 13.0
     - 3 dB

The same test halves gm1 in a copy of the prediction inputs, which must fail at least the noise tolerance.

The step also predicts the phase margin with the Ahuja capacitors halved: 46.9 to 53.1 deg over the nine points. The planted fault tests/faults/ahuja_cap_halved.patch removes one of the two cmim units per side, and in the run above it failed phase_margin. The input pair shrunk to 1.78 um fingers (tests/faults/input_pair_quarter.patch) failed input_noise, and the Metal5 bar from outp to outn (tests/faults/output_short.patch) failed lvs.

First cut
---------

The first cut was sized by hand, with the same topology, branch currents and unit devices. It had a 96/2 um input pair in 8 um fingers, a 96/0.6 um cascode, an 8/1 um second stage (gm2 of 52 uS), a 70 um triode length, two 53.5 um cmim units per side (8.6 pF) and an error pair of 1/8 um on one shared 4 uA tail. Its hand figures were 14.1 nV/rtHz of thermal floor at ss, 85 C (19.2 nV/rtHz simulated with flicker), 3.55 MHz at ss, 85 C with the wcs capacitors, gmc / gm1 of 2.27 to 2.32, the Ahuja pole pair near 19 MHz and about 109 dB of gain (110 dB simulated). It signed off after C-only extraction at commit 44cad3e with 106.2 dB, 3.64 MHz, 76.6 deg and 10.0 dB at its worst points. The design step narrowed the second stage to 2 um, which took the phase margin to about 70 deg and made the halved-capacitor fault visible.

