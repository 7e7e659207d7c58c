opamp1 sizing
=============

The sizes of opamp1 in designs/opamp1.sizes.toml come from the design step (``opsizer design``), promoted with ``make promote-design``. The first cut was sized by hand, and that calculation is kept below because the design step follows the same reasoning. Every small-signal value quoted in the hand calculation is an ngspice operating point of the first-cut schematic (commit 44cad3e), read with ``@n.xdut.NAME.nsg13_hv_nmos[gm]`` and the like.

Circuit
-------


The opamp is a fully differential two-stage amplifier from 3.3 V with thick-oxide devices only. The sizes in this section are those of the first cut; the design step changes five of them (see Design step).

* The first stage is a telescopic cascode. The nMOS input pair (XIP, XIN) sits on a 28 uA tail (XT). Each cascode source (xp, xn) has a long-channel nMOS sink of 10 uA (XSP, XSN), so the nMOS cascodes (XCP, XCN) carry 24 uA against 14 uA in the input devices. The load on each side is a pMOS cascode (XPCP, XPCN) on two parallel pMOS sources: a fixed one of 8 uA (XLP, XLN, gate vbp) and one of 16 uA set by the common-mode loop (XFP, XFN, gate cmfb_in).
* The second stage is a pMOS common-source device (XOP, XON) with an nMOS sink of 6 uA (XKP, XKN).
* The Ahuja capacitors (two cap_cmim of 53.5 um x 53.5 um per side, 8.6 pF) run from each output to the cascode source on the same side.
* Sixteen straight rppd segments per side (0.5 um x 50 um each, 413 kOhm per side at the typical corner) take the output common mode to node cm. The error amplifier (XE0 to XE4) compares cm with vcm. Its output is the diode XE4, which leaves the cell on cmfb_out and is mirrored eight times into the CMFB half of the loads through cmfb_in.
* The negative conductance is the cross-coupled pair XNP, XNN with 0.5 uA tails (XGP, XGN). Their sources are joined through two triode devices XRP, XRN (0.5 um x 70 um, gate on vdd), which set its size.
* All bias comes from ibias (2 uA into the diode XB0). XB1/XB2 make vbp, XB3/XB4 make the pMOS cascode gate vcp, and XB5 feeds the two stacked diodes XB6/XB7 that make the nMOS cascode gate vcn.

Branch currents
---------------

.. list-table::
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
   * - error amplifier
     - 4
   * - total
     - 73

The ngspice supply current is 73.3 to 73.6 uA over the nine points, against the 80 uA design target and the 100 uA limit.

Hand calculation of the first cut
---------------------------------

**Noise and the input pair.** The thermal floor of the pair is 2 x 4kT gamma / gm1 x (1 + rho), where rho is the sum of the load and sink transconductances over gm1. At ss and 85 C we have gm1 = 211 uS, loads 35.5 + 70.2 uS and sink 55.5 uS, so rho = 0.76. With gamma near 0.6 in moderate inversion this is 14.1 nV/rtHz. The simulated density there is 19.2 nV/rtHz, so flicker and the other devices add about 13 nV/rtHz in power terms. The pair is W/L = 96/2 um at 14 uA (gm/ID of 17.3 at the typical corner and 15.1 at ss and 85 C). Each device is 192 um^2, above the 80 um^2 of the budget, in 12 fingers of 8 um, which are a multiple of 40 nm, so a quarter finger (2 um) still lies on the 10 nm grid.

**Compensation.** Cc = 2 x 53.5^2 um^2 x 1.5 fF/um^2 = 8.6 pF. The unity-gain frequency is gm1 / (2 pi Cc), 4.5 MHz at the typical corner and 211 uS / (2 pi x 1.1 x 8.6 pF) = 3.55 MHz at ss and 85 C with the wcs capacitor corner, above the 3 MHz limit.

**Cascode ratio.** With 24 uA at W/L = 96/0.6 the cascode runs deep in weak inversion. gmc / gm1 is 556 / 242 = 2.30 at the typical corner, 478 / 211 = 2.27 at ss and 85 C and 603 / 260 = 2.32 at ff and 0 C, above the 2.1 that the three-node model needs for one crossing.

**Second stage.** The Ahuja pole pair lies near sqrt(gm2 x gmc / (C1 x CL')), where C1 is about 0.15 pF at the first-stage output and CL' = 5 pF + Cc = 13.6 pF. With gm2 = 52 uS (XOP, W/L = 8/1 at 6.6 uA) and gmc = 556 uS this is 19 MHz, four times the unity-gain frequency. The Miller rule would ask for gm2 near gm1 x CL / Cc, which the Ahuja path does not need.

**Gain.** The first stage gives gm1 x Rout1. Rout1 is the nMOS side, (gmc / gdsc) / (gds1 + gdss) = 55.6 x 640 kOhm = 36 MOhm, in parallel with the pMOS side, about 450 MOhm, so A1 is about 78 dB. The second stage gives gm2 / (GR + Gout - Gneg) = 52 / (2.42 + 0.26 - 1.19) uS = 35, or 31 dB. The sum, 109 dB, compares with 110 dB from the ac bench at the typical corner.

**Headroom.** The pMOS cascode and the load share 3.3 V - Vsg(XOP), about 0.85 V. vcp is set by the diode XB4 (W/L = 1/3.8) so that at ff and 85 C, where the share is smallest, the cascode still has 0.29 V against a saturation voltage of 0.18 V, and the load 0.46 V against 0.30 V.

**Common-mode loop.** The error pair runs in strong inversion (W/L = 1/8, gm = 6.8 uS at 2 uA), so a change of cm moves the XE4 current by gm / 2 and the CMFB load by eight times that: K = 27 uS per side against 0.13 x gmc = 72 uS. The output common mode sits 9 to 23 mV above vcm because the mirrors do not share drain voltages, and K turns the resulting error current into that offset.

**Start-up.** With the input pair off (inputs at ground in unity feedback), the cascodes still carry the 10 uA of the sinks while the fixed loads give only 8 uA. The first-stage outputs then fall, XOP turns on and the outputs rise, which lifts the inputs and the tail. A design with the fixed load above the sink current has a second stable state with both outputs at ground, which ngspice found in an earlier cut.

**Negative conductance.** Each side sees Gneg = gm / (1 + gm Rtri), with gm of XNP and Rtri of one triode device. It must stay below the sense conductance GR plus the output conductance Gout at every corner, or the second stage latches. At 0.5 uA the largest switched voltage across one triode device is 0.5 uA x Rtri, about 0.4 V against an overdrive near 1.6 V, so the devices stay linear over the output range.

.. list-table:: negative conductance per side (schematic operating point)
   :header-rows: 1

   * - Point
     - Gneg (uS)
     - GR + Gout (uS)
     - ratio
   * - tt, 27 C
     - 1.19
     - 2.68
     - 0.45
   * - ss, 85 C
     - 0.88
     - 2.43
     - 0.36
   * - ss, 0 C
     - 1.25
     - 2.47
     - 0.51
   * - ff, 0 C
     - 1.46
     - 2.97
     - 0.49
   * - ff, 85 C
     - 1.01
     - 2.93
     - 0.35

GR is 1 / (16 x Rseg) with Rseg from the rppd sheet resistance of each corner (260, 286 and 234 Ohm/sq, and 70 Ohm of head per contact).

Power-up
--------

The powerup bench ramps vdd and vcm from 0 in 10 us with the opamp in unity feedback, then pulls outp towards vdd and outn towards ground through 10 kOhm from 40 to 60 us, and reads the outputs 80 to 90 us after release. The own rows powerup_differential (at most 10 mV) and powerup_common_mode (within 50 mV of vcm) of signoff/opamp1.toml hold it at every point. On the first-cut schematic (``signoff sim signoff/opamp1.toml powerup --schematic``, with the kick then drawn as two switches) the kick drove the outputs 1.6 to 1.9 V apart, the differential output returned to below 0.1 uV at all nine points, and the common mode settled 9 to 23 mV above vcm, so no latched state was seen.

Schematic figures of the first cut
----------------------------------

These come from ``signoff sim signoff/opamp1.toml BENCH --schematic`` on the first-cut sizes (the schematic netlist, no parasitics).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
     - Where
   * - dc_gain
     - 90 dB or more
     - 106.2 dB
     - ff, 85 C
   * - unity_gain_bandwidth
     - 3 MHz or more
     - 3.64 MHz
     - ss, 85 C
   * - input_noise
     - 25 nV/rtHz or less
     - 19.2 nV/rtHz
     - ss, 85 C
   * - supply_current
     - 100 uA or less
     - 73.6 uA
     - ff, 85 C
   * - phase_margin
     - 60 deg or more
     - 76.4 deg
     - ff, 0 C
   * - gain_margin
     - 6 dB or more
     - 10.3 dB
     - ff, 85 C
   * - cmfb_phase_margin
     - 45 deg or more
     - 68.9 deg
     - ff, 0 C
   * - cmfb_gain_margin
     - 6 dB or more
     - 14.6 dB
     - ff, 0 C

Each loop crosses 0 dB once. The differential loop crosses at 4.6 MHz and its phase reaches -180 deg near 32 MHz, 10.6 dB down, which is the plateau of (gm1 / gmc)(1 + Cx / Cc) that the Stability section of the architecture describes. The common-mode loop crosses at 0.5 MHz, nine times lower, and reaches -180 deg near 2.5 MHz. The cmloop bench holds the opamp inputs at AC through the same 1 GOhm and 1 kF as the ac bench. With the outputs wired to the inputs, the input common mode would follow the output and close a second, positive loop through the tail's output conductance, which puts a right-half-plane pole into the probe's loop gain and leaves no margin to read.


Design step
-----------

``opsizer design designs/opamp1.toml signoff/opamp1.limits.toml build/gmid build/opamp1/design.toml`` keeps the topology, the branch currents and the unit devices of the first cut, and chooses five sizes from the targets of designs/opamp1.toml. Every target lies at or inside its limit, and the step refuses one that does not.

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

Each device is looked up in the gm/ID tables at its branch current, with VDS and VSB from assumed node voltages (cascode source 1.38 V, pMOS load drain 2.85 V) and from the gate voltages found on the way. The capacitances are PSP's intrinsic values plus the gate overlaps and the drain junction, which the tables carry as well. The sense resistance and the cmim capacitance per um^2 come from a small ngspice run at each point. The predictions then come from four pieces:

* a three-node model of the differential half circuit (cascode source, first-stage output, output) with gm1, gm + gmb of the cascode, gm2, Cc, the Miller capacitance of the second stage and every conductance and capacitance on the three nodes; its response is the loop gain in unity feedback, read by opsizer.loopgain for the margins over every crossing;
* a six-node common-mode network with the shared cascode gates (see below), driven by the CMFB current into the pMOS load node, with the error amplifier's diode pole, the mirror into the CMFB loads and the RC of the sense string;
* input noise as the sum of 4kT gamma gm and gm^2 times the flicker density of the pair, the sinks and both pMOS loads, referred through gm1, with gamma and the flicker density from the .noise points of the tables;
* the supply current as the sum of the branch currents.

The agreement test (tests/test_agreement.py) renders the netlist of build/opamp1/design.toml and runs the ac, loop, cmloop, noise and supply benches at tt, 27 C. At the committed sizes it read:

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - ngspice, schematic
     - Tolerance
   * - dc_gain_db
     - 105.1
     - 103.8
     - 6 dB
   * - ugb_mhz
     - 4.56
     - 4.54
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
     - 73.4
     - 1.1 times
   * - cmfb_pm_deg
     - 67.7
     - 70.0
     - 10 deg
   * - cmfb_gm_db
     - 9.2
     - 11.5
     - 3 dB

The same test halves gm1 in a copy of the prediction inputs. That copy predicts 28.2 nV/rtHz (a power ratio of 2.8), 2.2 MHz and 16.3 dB of gain margin, and so fails three tolerances, as it must.

The common-mode model needed one more piece than the differential one. Both sides share the gates of the nMOS and pMOS cascodes (vcn and vcp), which come from one diode stack each. In differential mode these gates stay still, but in common mode both cascodes pull them through Cgs and Cgd, and the bias impedance seen by each half is twice that of its diode. A first model with ideal cascode gates predicted 24.7 dB of common-mode gain margin where ngspice read 11.5 dB. With 100 pF from vcp to vdd and from vcn to ground added to a copy of the schematic, ngspice read 24.5 dB, which located the difference. The common-mode model is therefore a six-node network (cascode source, first-stage output, output, pMOS load node, vcn and vcp) driven by the CMFB current into the pMOS load node, and it now reads 9.2 dB against 11.5 dB.

The step also predicts the phase margin with the Ahuja capacitors halved: 46.9 to 53.1 deg over the nine points. The planted fault tests/faults/ahuja_cap_halved.patch removes one of the two cmim units per side, and the sign-off read 52.2 to 57.6 deg after extraction, so phase_margin failed at all nine points and the fault was caught.

After extraction
----------------

The layout of the tool-sized design (27,038 um^2) is clean in the kit's DRC and matches the schematic in LVS. signoff extracts it with wiring capacitance and runs every bench on that netlist. The table gives the design step's prediction beside the extracted figure at each point, from ``signoff run signoff/opamp1.toml`` at commit 0c56a7b (SIGNOFF PASS, 117 s on 2 cores).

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
     - 68.1 / 70.8
     - 10.3 / 10.4
     - 15.9 / 15.8
     - 67.4 / 68.6
     - 9.1 / 12.5
     - 73.0 / 73.4
   * - tt, 27 C
     - 105.1 / 103.8
     - 4.56 / 4.55
     - 68.2 / 70.8
     - 10.3 / 10.4
     - 17.0 / 16.9
     - 67.7 / 68.8
     - 9.2 / 12.5
     - 73.0 / 73.4
   * - tt, 85 C
     - 102.9 / 102.2
     - 4.06 / 4.06
     - 68.5 / 70.9
     - 10.2 / 10.3
     - 19.6 / 19.4
     - 68.5 / 69.2
     - 9.4 / 12.6
     - 73.0 / 73.4
   * - ss, 0 C
     - 107.3 / 105.7
     - 4.28 / 4.26
     - 69.3 / 71.7
     - 10.5 / 10.7
     - 16.2 / 16.1
     - 69.9 / 70.7
     - 9.6 / 13.0
     - 73.0 / 73.3
   * - ss, 27 C
     - 106.0 / 104.8
     - 4.07 / 4.05
     - 69.3 / 71.6
     - 10.4 / 10.6
     - 17.4 / 17.2
     - 70.2 / 70.8
     - 9.8 / 13.0
     - 73.0 / 73.3
   * - ss, 85 C
     - 103.8 / 103.2
     - 3.62 / 3.61
     - 69.7 / 71.7
     - 10.4 / 10.6
     - 20.0 / 19.8
     - 70.9 / 70.9
     - 10.0 / 12.9
     - 73.0 / 73.3
   * - ff, 0 C
     - 105.4 / 103.3
     - 5.45 / 5.44
     - 66.4 / 69.6
     - 10.1 / 10.2
     - 15.6 / 15.5
     - 64.4 / 65.9
     - 8.4 / 11.9
     - 73.0 / 73.6
   * - ff, 27 C
     - 104.2 / 102.4
     - 5.17 / 5.17
     - 66.5 / 69.6
     - 10.1 / 10.1
     - 16.7 / 16.6
     - 64.7 / 66.1
     - 8.5 / 11.9
     - 73.0 / 73.6
   * - ff, 85 C
     - 101.9 / 100.7
     - 4.62 / 4.61
     - 66.8 / 69.7
     - 10.0 / 10.0
     - 19.2 / 19.0
     - 65.4 / 66.7
     - 8.8 / 12.0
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

The power-up rows held at every point after extraction: the differential output 80 to 90 us after the kick stayed below 0.01 uV, and the common mode settled 9 to 22 mV above vcm.

The three planted faults were caught in the same run. The Metal5 bar from outp to outn (tests/faults/output_short.patch) failed lvs. The input pair shrunk to 1.78 um fingers (tests/faults/input_pair_quarter.patch) failed input_noise at eight of nine points, up to 32.0 nV/rtHz at ss, 85 C. The halved Ahuja capacitors failed phase_margin as given above.

The first cut, sized by hand, signed off at commit 44cad3e with 106.2 dB of gain, 3.64 MHz, 76.6 deg and 10.0 dB at its worst points. The design step trades part of that margin for its targets: it narrows the second stage from 8 um to 2 um, which takes gm2 from 52 uS to 27 uS and the phase margin to 69.6 to 71.7 deg after extraction, and it makes the halved-capacitor fault visible.
