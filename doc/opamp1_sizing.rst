opamp1 sizing
=============

This note gives the hand calculation behind designs/opamp1.sizes.toml, the first cut of the first-integrator opamp. The sizing tool will replace it in a later step. Every small-signal value quoted here is an ngspice operating point of the schematic (the kit's PSP models, unity feedback, outputs at vcm), read with ``@n.xdut.NAME.nsg13_hv_nmos[gm]`` and the like.

Circuit
-------

The opamp is a fully differential two-stage amplifier from 3.3 V with thick-oxide devices only.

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

Hand calculation
----------------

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

The powerup bench ramps vdd and vcm from 0 in 10 us with the opamp in unity feedback, then pulls outp towards vdd and outn towards ground through 10 kOhm switches from 40 to 60 us, and reads the outputs 90 us after release. The own rows powerup_differential (at most 10 mV) and powerup_common_mode (within 50 mV of vcm) of signoff/opamp1.toml hold it at every point. On the schematic (``signoff sim signoff/opamp1.toml powerup --schematic``) the kick drove the outputs 1.6 to 1.9 V apart, the differential output returned to below 0.1 uV at all nine points, and the common mode settled 9 to 23 mV above vcm, so no latched state was seen.

Schematic figures
-----------------

These come from ``signoff sim signoff/opamp1.toml BENCH --schematic`` on the committed sizes (the schematic netlist, no parasitics).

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

After extraction
----------------

The layout (27,549 um^2) is clean in the kit's DRC and matches the schematic in LVS. signoff extracts it with wiring capacitance (1004 fF in all) and runs every bench on that netlist. The table gives every binding row at the nine points, from the sign-off in CI on a clean clone (``signoff run signoff/opamp1.toml``, commit 44cad3e, SIGNOFF PASS). The wiring moves no figure by more than 0.6 dB, 0.1 MHz or 1.4 deg against the schematic figures above.

.. list-table:: opamp1 after extraction (signoff run, commit 44cad3e)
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
     - 111.0
     - 4.84
     - 77.6
     - 10.5
     - 15.2
     - 70.1
     - 15.8
     - 73.4
   * - tt, 27 C
     - 110.0
     - 4.59
     - 77.7
     - 10.5
     - 16.3
     - 70.3
     - 15.9
     - 73.4
   * - tt, 85 C
     - 107.9
     - 4.09
     - 77.7
     - 10.3
     - 18.7
     - 70.7
     - 16.1
     - 73.4
   * - ss, 0 C
     - 112.1
     - 4.30
     - 78.4
     - 10.8
     - 15.5
     - 72.1
     - 16.3
     - 73.3
   * - ss, 27 C
     - 111.1
     - 4.08
     - 78.4
     - 10.8
     - 16.6
     - 72.2
     - 16.4
     - 73.3
   * - ss, 85 C
     - 109.2
     - 3.64
     - 78.5
     - 10.7
     - 19.1
     - 72.3
     - 16.4
     - 73.3
   * - ff, 0 C
     - 109.5
     - 5.50
     - 76.6
     - 10.2
     - 14.9
     - 67.6
     - 15.2
     - 73.6
   * - ff, 27 C
     - 108.5
     - 5.22
     - 76.6
     - 10.1
     - 16.0
     - 67.8
     - 15.3
     - 73.6
   * - ff, 85 C
     - 106.2
     - 4.65
     - 76.6
     - 10.1
     - 18.4
     - 68.3
     - 15.5
     - 73.6
   * - limit
     - 90 or more
     - 3 or more
     - 60 or more
     - 6 or more
     - 25 or less
     - 45 or more
     - 6 or more
     - 100 or less

The power-up rows held at every point after extraction too: the differential output 90 us after the kick was below 0.01 uV, and the common mode settled 9 to 23 mV above vcm.

The two planted faults were caught in the same run: the Metal5 bar from outp to outn (tests/faults/output_short.patch) failed lvs, and the input pair shrunk to 2 um fingers (tests/faults/input_pair_quarter.patch) failed input_noise.
