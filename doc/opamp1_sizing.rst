opamp1 sizing
=============

opamp1 is the first-integrator opamp of the incremental converter: a fully differential two-stage amplifier from 3.3 V with thick-oxide devices only, rppd resistors and cap_cmim capacitors. Its sizes in designs/opamp1.sizes.toml come from the design step (``opsizer design``), promoted with ``make promote-design``. The refine step found a design that meets every target on the schematic at 45 uA, but its outputs latch at ground after a slow supply ramp, so the design-step sizes stay (section Refine step). It is signed off after R and C extraction at nine points (tt, ss and ff at 0, 27 and 85 C, with the wcs and bcs passives at ss and ff).

The table gives the worst figure of every row after extraction, from ``signoff run signoff/opamp1.toml`` in the work tree of commit 7d3a98e on 8 cores (SIGNOFF PASS, the three faults caught). The own rows (power-up and output common mode) are in signoff/opamp1.toml, and the last two of them are described in section Output common mode.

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
     - 3.65 MHz
     - ss, 85 C
   * - phase_margin
     - 60 deg or more
     - 65.8 deg
     - ff, 27 C
   * - gain_margin
     - 6 dB or more
     - 9.07 dB
     - ff, 85 C
   * - input_noise
     - 25 nV/rtHz or less
     - 19.8 nV/rtHz
     - ss, 85 C
   * - cmfb_phase_margin
     - 45 deg or more
     - 65.8 deg
     - ff, 85 C
   * - cmfb_gain_margin
     - 6 dB or more
     - 14.0 dB
     - ff, 85 C
   * - supply_current
     - 100 uA or less
     - 73.6 uA
     - ff, 85 C
   * - output_common_mode (own)
     - within 20 mV of vcm
     - +7.9 mV
     - ss, 0 C
   * - output_common_mode_mismatch (own)
     - within 50 mV of vcm
     - +29.5 mV
     - tt, 27 C, sample 16 of 30
   * - offset_sigma (stretch)
     - 1 mV or less
     - 0.940 mV
     - tt, 27 C, sigma of 30 samples
   * - area (stretch)
     - 30000 um2 or less
     - 26873 um2
     - bounding box
   * - output_swing (stretch)
     - 4 V or more
     - 5.55 V
     - ff, 85 C

Circuit
-------

* The first stage is a telescopic cascode. The nMOS input pair (XIP, XIN, W/L = 85.44/2 um in 12 fingers of 7.12 um) sits on a 28 uA tail (XT). Each cascode source (xp, xn) has a long-channel nMOS sink of 10 uA (XSP, XSN), so the nMOS cascodes (XCP, XCN, 78.08/0.6 um) carry 24 uA against 14 uA in the input devices. The load on each side is a pMOS cascode (XPCP, XPCN) on two parallel pMOS sources: a fixed one of 8 uA (XLP, XLN, gate vbp) and one of 16 uA set by the common-mode loop (XFP, XFN, gate cmfb_in).
* The second stage is a pMOS common-source device (XOP, XON, 2/1 um) with an nMOS sink of 6 uA (XKP, XKN).
* The Ahuja capacitors (two cap_cmim of 52.84 um x 52.84 um per side, 8.4 pF) run from each output to the cascode source on the same side.
* Sixteen straight rppd segments per side (0.5 um x 50 um each, 413 kOhm per side at the typical corner) take the output common mode to node cm.
* The error amplifier compares cm with vcm. Its pair (XE1, XE2, 4/8 um) has one 2 uA tail per side (XE0, XE5), and the two sources are joined by a string of twelve rppd segments (0.5 um x 25 um, about 160 kOhm). No current flows in the string at balance, so the pair keeps the headroom of a wide device while the string sets its transconductance. The output is the diode XE4, which leaves the cell on cmfb_out and is mirrored eight times into the CMFB half of the loads through cmfb_in.
* The negative conductance is the cross-coupled pair XNP, XNN with 0.5 uA tails (XGP, XGN). Their sources are joined through two triode devices XRP, XRN (0.5 um x 66 um, gate on vdd), which set its size.
* All bias comes from ibias (2 uA into the diode XB0). XB1/XB2 make vbp, XB3/XB4 make the pMOS cascode gate vcp, and XB5 feeds the two stacked diodes XB6/XB7 that make the nMOS cascode gate vcn. XB8 (40/1 um) holds vcn within one pMOS Vsg of vcp while the supply ramps, and is off at 3.3 V.
* Every current mirror is a count of equal fingers. The nMOS unit (XB0, XB1, XB3, XT, XSP, XSN, XKP, XKN, XE0, XE5) is two fingers of 1/4 um, and the pMOS unit (XB2, XB5, XLP, XLN, XFP, XFN, XE3, XE4) two fingers of 2/4 um. The sizes file gives the finger count of every device, and the netlist and the layout both draw exactly those fingers (section Output common mode).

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

The supply current after extraction is 73.2 to 73.6 uA over the nine points, against the 100 uA limit (``signoff run signoff/opamp1.toml`` at commit 7d3a98e).

Layout
------

opsizer/layout/opamp1.py places opamp1 as face-to-face row pairs about one vertical axis, and the engine in opsizer/layout (canvas, rows, passives, routing, LEF) draws them with the kit's SG13_dev PCells. Every matched pair is split over the two rows of a pair that face each other across one channel of drains and sources. The p device sits left of the axis in the lower row and right of it in the upper row, and each row is the mirror image of its left half with the devices and nets of each pair exchanged. So each pair has a common centroid on the axis, and each differential net is routed as the mirror image of its partner. From the bottom up the row pairs hold:

.. list-table::
   :header-rows: 1

   * - Row pair
     - Devices
   * - input pair
     - XIP and XIN in AABB units with the tail shared at both ends of every unit, inside a ptap guard ring; the dummies share diffusion with the end fingers
   * - sinks
     - XSP and XSN, with 16 of the 28 tail fingers of XT in the middle
   * - output sinks and bias
     - XKP and XKN, the error tails XE0 and XE5, with XB1, XB0, XB3 and the other 12 tail fingers in the middle
   * - negative conductance
     - XGP and XGN with XNP and XNN, then the triode devices XRP and XRN in two single rows
   * - nMOS cascodes
     - XCP and XCN with the error pair XE1 and XE2, the vcn diodes XB6 and XB7 in the middle and the degeneration string on both ends
   * - pMOS cascodes
     - the fixed loads XLP and XLN at the outer ends, XPCP and XPCN, the second stage XOP and XON and the error loads XE3 and XE4, with XB4 and XB8 in the middle
   * - pMOS loads
     - XFP and XFN, with XB2 and XB5 in the middle

The tail's fingers are shared between the middles of the sink rows and of the output-sink rows so that the widest of the four rows is as narrow as it can be (``tail_split`` in the floorplan), and the fixed pMOS loads moved into the pMOS cascode rows for the same reason. Both changes came with the 1 um and 2 um mirror fingers, which lengthened those rows.

The sense resistors lie above the pMOS block in one serpentine per side. The Ahuja capacitors lie over the rows, the p column left of the axis, so xp and xp's capacitor meet near the cascode rows. The input trunks have a vss shield on each side, and no signal trunk crosses the input pair. The high-impedance nodes o1p and o1n, the outputs, xp, xn, pp and pn keep an empty trunk column on each side.

Two own checks hold the layout to this, and both run in ``make test`` (``make matching``). ``opsizer placement`` reads the GDS, finds the centroid of each device of a matched pair from its PCell instances, and requires the two within 1 um. ``opsizer symmetry`` reads the extracted netlist that signoff writes and requires the wiring capacitance of each differential net pair (inp/inn, xp/xn, o1p/o1n, outp/outn, pp/pn) to agree within 2% or 1 fF, whichever is larger. Each was compared once with a hand count on a small layout or netlist built in its test (tests/test_matching.py).

The tables compare the layout of commit 813d869 (the input pair alone common-centroid) with the current one, both read by the same checks. The earlier layout was read after a one-line change that names its PCell instances, so that the placement check can find them; the devices did not move.

.. list-table:: centroid separation of each matched pair (um)
   :header-rows: 1

   * - Pair
     - 813d869
     - now
   * - XCP/XCN
     - 41.5
     - 0.000
   * - XE0/XE5
     - 72.8
     - 0.000
   * - XE1/XE2
     - 9.3
     - 0.000
   * - XE3/XE4
     - 27.3
     - 0.000
   * - XFP/XFN
     - 52.6
     - 0.000
   * - XGP/XGN
     - 80.7
     - 0.000
   * - XIP/XIN
     - 0.0
     - 0.000
   * - XKP/XKN
     - 37.8
     - 0.000
   * - XLP/XLN
     - 52.6
     - 0.000
   * - XNP/XNN
     - 30.5
     - 0.000
   * - XOP/XON
     - 36.3
     - 0.000
   * - XPCP/XPCN
     - 51.9
     - 0.000
   * - XSP/XSN
     - 40.2
     - 0.000

.. list-table:: wiring capacitance of each differential net pair (fF)
   :header-rows: 1

   * - Pair
     - 813d869
     - now
     - Bound now
   * - inp/inn
     - 44.23 / 39.39
     - 47.26 / 47.26
     - 1.00
   * - xp/xn
     - 126.51 / 115.64
     - 236.50 / 241.13
     - 4.82
   * - o1p/o1n
     - 20.50 / 20.21
     - 41.11 / 41.43
     - 1.00
   * - outp/outn
     - 60.52 / 63.49
     - 100.40 / 100.88
     - 2.02
   * - pp/pn
     - 22.55 / 22.64
     - 41.06 / 41.86
     - 1.00

Both "now" columns were read at commit 642215d with the design-step sizes (``make matching`` after ``signoff run signoff/opamp1.toml``). Every pair meets its bound, xp/xn with the least room. xp and xn carry about twice the wiring capacitance of the old layout, because the capacitors now lie over the rows: 112 and 108 fF of it are to vss, and about 21 fF to the output of the same side. Both are low-impedance nodes (the cascode sources), and the margins above were read with this capacitance in the netlist.

The same sign-off run read an offset sigma of 0.723 mV over the 30 fixed-seed samples of the offset_sigma row (mean +0.013 mV, worst sample -1.626 mV), against 0.926 mV (mean -0.206 mV, worst -2.310 mV) for the layout of commit 813d869. The sizes and the seeds were the same, so the change is the layout's. The schematic reads 0.715 mV with these seeds, so what remains is almost all device mismatch.

The new layout first cost 9 deg of phase margin after extraction (61.0 deg at ff, 27 C at commit 6d7b072, against 70.2 deg at 813d869), because o1p and o1n ran in adjacent trunks (design review B7). With the spaced trunks the worst phase margin is 65.6 deg and the gain margin 9.02 dB (ff, 85 C), at 26995 um^2. Removing every coupling capacitor of o1p and o1n from a copy of the extracted netlist gives about 70.6 deg, so the remaining wiring of the first-stage outputs still costs about 5 deg.

After extraction
----------------

The layout is clean in the kit's DRC and matches the schematic in LVS. Its bounding box is 110.08 um x 244.12 um, 26873 um^2. signoff extracts wiring resistance and capacitance and runs every bench on that netlist. The table gives the design step's prediction beside the extracted figure at each point, from ``signoff run signoff/opamp1.toml`` in the work tree of commit 7d3a98e on 8 cores (SIGNOFF PASS, spec stage 171 s).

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
     - 105.9 / 105.1
     - 4.80 / 4.85
     - 68.9 / 67.6
     - 10.4 / 9.4
     - 15.9 / 15.9
     - 70.8 / 70.5
     - 11.7 / 15.6
     - 73.0 / 73.4
   * - tt, 27 C
     - 104.7 / 104.1
     - 4.56 / 4.61
     - 69.0 / 67.6
     - 10.4 / 9.4
     - 17.0 / 17.0
     - 70.5 / 70.1
     - 11.5 / 15.4
     - 73.0 / 73.4
   * - tt, 85 C
     - 102.6 / 102.3
     - 4.06 / 4.11
     - 69.1 / 67.7
     - 10.3 / 9.3
     - 19.6 / 19.5
     - 70.0 / 69.4
     - 11.0 / 15.1
     - 73.0 / 73.5
   * - ss, 0 C
     - 106.7 / 106.2
     - 4.29 / 4.31
     - 70.1 / 68.9
     - 10.6 / 9.7
     - 16.2 / 16.2
     - 73.5 / 73.2
     - 12.7 / 16.7
     - 73.0 / 73.2
   * - ss, 27 C
     - 105.6 / 105.2
     - 4.07 / 4.09
     - 70.1 / 68.9
     - 10.5 / 9.6
     - 17.4 / 17.3
     - 73.3 / 72.9
     - 12.5 / 16.5
     - 73.0 / 73.3
   * - ss, 85 C
     - 103.5 / 103.4
     - 3.62 / 3.65
     - 70.3 / 68.9
     - 10.5 / 9.6
     - 20.0 / 19.8
     - 72.8 / 72.2
     - 12.0 / 16.1
     - 73.0 / 73.4
   * - ff, 0 C
     - 104.9 / 103.6
     - 5.45 / 5.50
     - 67.3 / 65.9
     - 10.2 / 9.2
     - 15.6 / 15.5
     - 67.4 / 67.1
     - 10.6 / 14.5
     - 73.0 / 73.5
   * - ff, 27 C
     - 103.7 / 102.7
     - 5.17 / 5.23
     - 67.4 / 65.8
     - 10.2 / 9.1
     - 16.7 / 16.6
     - 67.0 / 66.7
     - 10.4 / 14.3
     - 73.0 / 73.6
   * - ff, 85 C
     - 101.6 / 100.8
     - 4.61 / 4.67
     - 67.5 / 65.9
     - 10.1 / 9.1
     - 19.2 / 19.1
     - 66.4 / 65.8
     - 10.0 / 14.0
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

Every bench reaches its operating point by Newton's method from the starting guesses in benches/opamp1.nodeset, at every point, without gmin or source stepping and without the transient fallback. In the run at commit 642215d two kinds of operating point took ngspice's stepping instead. The first one of the swing bench, whose outputs are pulled apart, took dynamic gmin stepping at the ss and ff corners, which completed except at ss, 0 C, where gmin stepping failed and source stepping completed. The swing bench now starts its first run from benches/opamp1.nodeset as well, which adds guesses at o1p, o1n, ngp and ngn. In the clean-clone CI run at commit f6a53ae (doc/ci_budget.rst) no operating point of the swing bench took gmin or source stepping, and four ramp runs took dynamic gmin stepping at t = 0, which completed (powerup_fast at ss, powerup_slow at ss, 85 C and tt, 85 C, powerup_slow_vcm at tt, 85 C). The one at t = 0 of a ramp bench, where vdd is still 0 V, took dynamic gmin stepping at five of the 24 ramp runs, which completed. None took the transient fallback. The powerup bench starts from zero with ``uic``. The guesses must cover the bias and error-amplifier nodes as well as the signal path. With the bias nodes (vbp, vcp, vcn and the pMOS load nodes) left out, gmin stepping in the loop bench at ss, 0 C once ended on a false solution with etail above 2 kV.

Supply wiring and the common-mode loop
--------------------------------------

The first layout routed vdd and vss as one net each, with single vias and 0.26 um wires. After R and C extraction the common-mode loop gain read -180 deg at 10 mHz (74 dB), where the C-only netlist read 123 dB at -1.6 deg. The loop probe sits between cmfb_out and cmfb_in, so any other path from the output common mode back into the first-stage currents is not broken by it. On the RC netlist there were two such paths, both through shared supply wire:

* The error amplifier steers up to its whole tail current between XE3 and XE4, whose sources shared vdd pieces with the bias diodes XB2 (vbp) and XB5 (vcn). The steered current moved those pieces against the loads they feed.
* The error-amplifier tail shared vss with XB1 and XB3 in the tail row, and the second stage's current changed with the output common mode through the output conductance of its sinks.

Together these closed a second, positive common-mode loop of about 48 dB around the CMFB. An open-loop run at 10 mHz on the extracted netlist (tt, 27 C, our own deck with the CMFB path broken by 1e12 H) read the forward gain from cmfb_in to the output common mode at 83.6 dB with its sign reversed. With the sources of XOP, XON, XKP, XKN, XGP, XGN, XE0, XE3 and XE4 moved onto the ideal supply pins in a copy of that netlist, it read 132.3 dB with the right sign, as the C-only netlist does, although every other wiring resistor stayed.

The layout now draws each supply as branches that meet only at the pin. The output stage (XOP, XON, XKP, XKN, XGP, XGN) and the error amplifier (XE0, XE5, XE3, XE4) have branches of their own, and the bias diodes sit on the core branch with the devices they feed. Each branch has a 2 um Metal4 trunk and rails of two track widths with via arrays, and the trunks end on a Metal5 bar that carries the pin label. Gates tied to vdd and the clamp XB8, which carry no current at the operating point, are drawn as signal wires. In the sign-off run at commit 813d869 the common-mode loop gain at 10 mHz is 121.6 dB at -1.6 deg at tt, 27 C (121.0 to 121.9 dB at the other corners' extremes), and the cmloop bench reads its margins from 10 mHz up at every point (table above). The same change took the differential output of the extracted netlist in unity feedback from 28.5 uV to 0.01 uV at tt, 27 C, without mismatch.

Output common mode
------------------

The common-mode loop sets cmfb_in to the gate voltage at which XFP and XFN carry what the first stage needs. The error amplifier is balanced only when its diode XE4, at half the error tail, makes that same voltage, as the reference diode XE3 does. So any error in the ratios of XT, XSP, XSN and XLP, XLN to their diodes, or of XFP, XFN to XE4, moves the voltage that the loads need away from eref, and the error pair must be unbalanced to follow it. The pair is degenerated for the loop's margins, so a few millivolts between eref and cmfb_out become tens of millivolts of output common mode.

In the layout of commit 2ae9d88 (the sizes of the review run at commit f8115e7) the floorplan split 20 devices into twice as many fingers as the netlist gave, so that each half of a pair had a finger in every quadrant. The nMOS mirrors then mixed 1 um fingers (XB0, XSP, XSN, XKP, XKN, XE0, XE5) with the 2 um fingers of XT, and the pMOS mirrors mixed the 2 um fingers of XB2, XB5, XE3 and XE4 with the 4 um fingers of XLP, XLN, XFP and XFN. Narrow fingers carry a few percent more or less current per um (section Design step), which the schematic did not see. One ngspice deck with five netlists side by side in unity feedback, wired as benches/offset.sp and run by hand on that commit, read the output common mode less vcm:

.. list-table:: output common mode less vcm (mV), sizes of commit 2ae9d88
   :header-rows: 1

   * - Netlist
     - tt, 27 C
     - ss, 0 C
   * - extracted with R and C by signoff
     - +40.7
     - +42.9
   * - schematic as rendered
     - +5.2
     - +6.8
   * - schematic with the fingers that the layout drew
     - +40.7
     - +42.8
   * - schematic with every mirror in equal fingers (1 um nMOS, 2 um pMOS)
     - +5.6
     - +7.5
   * - the same, but XT in 2 um fingers
     - +16.6
     - +16.8

The schematic with the layout's fingers reproduces the extracted figure within 0.1 mV, so wiring plays no part, and the cause is the finger widths. At tt, 27 C the extracted netlist read eref 22.6 mV above cmfb_out, against 3.0 mV on the schematic. XT alone, in 2 um fingers against the 1 um of XB0, was worth about 11 mV.

The sizes file now gives every device's finger count (``ng``). The nMOS unit is two 1 um fingers and the pMOS unit two 2 um fingers, so every mirror ratio is a count of equal fingers, and the layout draws exactly the netlist's fingers: it refuses a pair device whose count is odd instead of splitting it. ``make fingers`` (opsizer.fingers, also run by tests/test_fingers.py) extracts the GDS with Magic without merging, matches every finger to its schematic device on the device-net graph and fails on any device whose finger count, width or length differs. On the layout of commit 2ae9d88 it named exactly the 20 split devices, and on the current one every one of the 86 devices matches. The design step reads the gm/ID tables at each device's finger width.

In ``signoff run signoff/opamp1.toml`` at commit 7d3a98e (the run of section After extraction) the output common mode after R and C extraction is:

.. list-table:: output common mode less vcm after extraction (mV)
   :header-rows: 1

   * - Corner
     - 0 C
     - 27 C
     - 85 C
   * - tt
     - +5.70
     - +5.71
     - +5.48
   * - ss
     - +7.90
     - +7.79
     - +7.65
   * - ff
     - +3.68
     - +3.61
     - +3.50

Over the 30 fixed-seed mismatch samples at tt, 27 C of the same run it has a mean of +6.96 mV, a sigma of 10.99 mV and a range of -13.81 to +29.50 mV. The two own rows hold it within 20 mV of vcm at the nine points (output_common_mode) and within 50 mV in every sample (output_common_mode_mismatch). Both read the offset bench, which prints cm_error_mv beside vos_mv. The remaining +3.5 to +7.9 mV is the schematic's own, which the review read as +5 to +7 mV before the change; what makes it up (the different drain voltages of each mirror and its diode, the error pair's own offset) was not traced.

The same run read an offset sigma of 0.940 mV over its 30 samples, against 0.723 mV at commit 642215d. A changed netlist draws other random numbers from the same seeds, so the two sets of samples are not the same. With 100 seeds on the schematic at tt, 27 C (own runs of the offset deck with the mismatch libraries), the netlist of commit 2ae9d88 read an offset sigma of 0.849 mV and a common-mode sigma of 10.75 mV, and the netlist with the new fingers (before the design step was run again) 0.906 mV and 12.56 mV. The stretch row still holds. The supply's path to the output common mode (-45 dB in the review run) was not measured again.

Operating points
----------------

The design step runs one ngspice operating point per point on the rendered netlist (unity feedback, outputs at vcm) and writes vds - vdss of every device meant to be in saturation (all but XRP and XRN) into the sizes file. It refuses a design with a value under the target saturation_margin_mv of designs/opamp1.toml, 100 mV. The smallest value is 124.0 mV (XLP and XLN at ff, 0 C), which was 141.9 mV before the loads were drawn in 2 um fingers. The error-amplifier tails keep 281 mV at ss, 85 C, where the first error pair (1/8 um on one shared tail) left 18 mV.

A wider pair alone would have raised the loop constant K of the common-mode loop: at 2/8 um the predicted CM gain margin was 5.95 dB and at 4/8 um 3.57 dB. With the degeneration string K is 19.9 to 24.9 uS over the nine points (0.13 x gmc is 69 to 86 uS), and the predicted CM margins are 66.4 to 73.5 deg and 10.0 to 12.7 dB.

The review run at commit f8115e7 also read 78.3 uA at ss, 0 C from an operating-point deck with unity feedback through controlled sources and starting guesses only on the outputs and cmfb, against 73.2 uA in other decks. That figure is no state of the circuit. With so few guesses, Newton, gmin stepping and source stepping all fail, and ngspice falls back to its transient operating point, a 10 us transient whose last time point it reports. The node voltages there lie within 1.8 mV of the DC solution, but the branch currents still carry the displacement current of the last trapezoidal step through the n-well and gate capacitances of the devices on vdd (2.8 uA into the well of XB8 and 1.1 uA into that of each pMOS cascode at one such point). So no channel current shows the extra supply current, and it moves the internal bulk nodes of XRP and XRN by millivolts through the model's 4 kOhm bulk resistances. The reported current changes with the fallback's step and length (56 to 79 uA), and with gear integration it is the DC value. Newton started from each such point converges to the one DC solution, and ramps of vdd with vcm and ibias over 1 us, 100 us and 1 ms all end there. These were own decks run by hand at ss, 0 C on the schematic with the new fingers, before the design step ran again (73.2137 uA by Newton). On the netlist of commit 7d3a98e the deck with few guesses read 77.04 uA through the fallback, the same deck with benches/opamp1.nodeset read 73.2135 uA by Newton with outp 7.9 mV above vcm, and a 1 ms ramp ended at 71.2136 uA without the 2 uA reference, the same state.

A DC sweep of vdd does find two states, but only between 1.21 and 1.25 V of supply. At 1.24 V one draws 29.5 uA with outp at 0.24 V, the other 41.7 uA with outp at 0.85 V, and above 1.26 V they agree within 20 nA. Every ramp passes through that window and still ends in the single state at 3.3 V, which the power-up rows check at every point. No bench of the sign-off takes the transient fallback, and no log of the run at commit 7d3a98e holds one.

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
     - Worst after extraction, commit 642215d
   * - powerup_slow
     - 1 ms ramp, ibias and vcm present, 20 nA kicks every 25 us from vdd = 1.57 V
     - nine
     - 0.26 mV during the ramp
   * - powerup_slow_vcm
     - the same with vcm ramped along
     - nine
     - 0.16 mV during the ramp
   * - powerup_fast
     - 1 us ramp, ibias present
     - tt 27 C, ss 85 C, ff 0 C
     - 1.6e-04 mV at the end
   * - powerup_late_bias
     - 1 us ramp, ibias switched on 20 us later
     - tt 27 C, ss 85 C, ff 0 C
     - 1.6e-04 mV at the end

The 1 us cases end in the same state as the powerup bench, which runs at all nine points, so they run at the three corners only. The slow ramps run at all nine points, because the window where the cascodes are starved moves with both thresholds.

Bench run time
--------------

On the R and C netlist the power-up and swing benches took most of the sign-off: 3,300 of about 3,700 processor-seconds of the spec stage in the review's clean-clone CI run at commit f8115e7. With the same rows, points and cases they took 478 of 887 in the clean-clone CI run at commit f6a53ae (doc/ci_budget.rst). The changes, each measured on the extracted netlist:

* KLU factors the R and C netlist about three times faster than ngspice's default solver, and every power-up bench now asks for it. powerup_fast and powerup_late_bias changed in nothing else, so their rows in the comparison below are the check of KLU against the default solver. The other three changed in more than the solver, and their comparison covers all of it at once.
* The powerup bench hangs its 2 uA reference from a supply of its own, as the other ramp benches do. Hung from the ramping vdd, the committed deck stopped with a time step too small at ibias just after the kick was released at ff, 85 C (``signoff run signoff/opamp1.toml --only spec`` at commit f91ba0d), so that row had no figure at that point.
* The slow ramps integrate with the trapezoidal rule instead of gear. Gear damps an oscillation whose cycle is not resolved by its step, and it did so at any step we could afford: a stand-in whose outputs form a tank near 4 MHz with a negative conductance between 700 and 790 us reads 60 mV (gear) and 65 mV (trapezoidal) at a 5 ns largest step, but 4.2 mV with gear at the committed 2 us step and at 50 ns alike, under the rows' 10 mV. The trapezoidal rule reads 64 mV at 2 us, because it keeps a growing oscillation growing at any step and the truncation error then shortens the step. tests/test_powerup_benches.py runs this stand-in through both slow benches. The largest step stays 2 us, because in a trapezoidal run with KLU at 10 us the 1 ms ramp stopped with a time step too small at ibias while vdd was near 0.6 V.
* The slow ramps give the reference line 10 pF instead of 1 pF. With 1 pF a trapezoidal run with KLU of a copy without the clamp XB8 stopped with a time step too small at ibias inside its oscillation, at tt, 27 C (reltol 1e-3 and 1e-4 alike), and with 10 pF it read 280.9 mV.
* The swing bench searches each edge by regula falsi on the same 7.8 mV grid as before (section Offset, swing and noise), 7 ac runs a point instead of 28. At all nine points its three figures agree with the bisection's to 1e-10 V.

Old and new decks at the nine points, in mV unless marked, committed decks of commit f91ba0d from the run named above, new decks from ``signoff sim signoff/opamp1.toml BENCH`` on the extracted netlist (own runs on an 8-core machine with the decks of commit 2d95728). The output common mode of every power-up bench agreed to 0.1 uV at every point where both decks gave a figure, and powerup_fast and powerup_late_bias agreed to 0.3 nV at their three corners.

.. list-table::
   :header-rows: 1

   * - Point
     - powerup od_end, in uV, old / new
     - powerup_slow od_ramp, old / new
     - powerup_slow_vcm od_ramp, old / new
   * - tt, 0 C
     - 0.152 / 0.152
     - 0.2478 / 0.2475
     - 0.0673 / 0.0645
   * - tt, 27 C
     - 0.151 / 0.151
     - 0.2492 / 0.2489
     - 0.0771 / 0.0745
   * - tt, 85 C
     - 0.150 / 0.150
     - 0.2571 / 0.2569
     - 0.1095 / 0.1081
   * - ss, 0 C
     - 0.147 / 0.147
     - 0.2423 / 0.2421
     - 0.1465 / 0.1444
   * - ss, 27 C
     - 0.147 / 0.146
     - 0.2465 / 0.2463
     - 0.1527 / 0.1514
   * - ss, 85 C
     - 0.144 / 0.145
     - 0.2540 / 0.2538
     - 0.1590 / 0.1585
   * - ff, 0 C
     - 0.159 / 0.159
     - 0.2614 / 0.2611
     - 0.0579 / 0.0543
   * - ff, 27 C
     - 0.158 / 0.158
     - 0.2619 / 0.2616
     - 0.0582 / 0.0550
   * - ff, 85 C
     - no figure / 0.157
     - 0.2647 / 0.2644
     - 0.0621 / 0.0594

The slow ramp's settled figure (od_end_mv) reads 0.16 to 0.21 uV with the trapezoidal rule, against 0.15 to 0.16 uV with gear, far below the 10 mV row.

A copy of the extracted netlist without the four fingers of XB8 shows what the slow ramps were written for (own runs of the decks that signoff wrote, with those four devices deleted). The new powerup_slow read 280.9 mV at tt, 27 C and 326.4 mV at ss, 85 C, against the row's 10 mV. At ff, 0 C it stopped with a time step too small at ibias at 697 us, inside the oscillation, and the new powerup_slow_vcm stopped the same way at tt, 27 C (554 us), also without KLU. Such a run gives the row no figure, so the row fails, but it does not read the oscillation. Gear with KLU read it on the same copies, 280.5 mV in powerup_slow and 429.0 mV in powerup_slow_vcm at tt, 27 C, and the committed gear decks read 250 to 340 mV on the schematic without XB8 (section Power-up), but gear damps a weakly growing oscillation below the limit. We keep the trapezoidal rule, which either reads an oscillation or stops, over gear, which can pass one. The powerup, powerup_fast and powerup_late_bias benches read 0.15 uV of differential output on that copy at tt, because they pass the starved range of the supply within 10 us or 1 us, so only the slow ramps guard the clamp.

Processor-seconds of ngspice, summed over the points, from the same runs (both on a loaded machine, so only the ratio is worth reading; doc/ci_budget.rst gives the clean CI figures):

.. list-table::
   :header-rows: 1

   * - Bench
     - Points
     - Old
     - New
   * - powerup
     - 9
     - 474
     - 161
   * - powerup_slow
     - 9
     - 726
     - 315
   * - powerup_slow_vcm
     - 9
     - 750
     - 284
   * - powerup_fast
     - 3
     - 158
     - 41
   * - powerup_late_bias
     - 3
     - 197
     - 40
   * - swing
     - 9
     - 1040
     - 173

Offset, swing and noise
-----------------------

The offset bench reads the differential output in unity feedback of one mismatch sample. Over the 30 fixed-seed samples of the offset_sigma row at tt, 27 C after extraction (the run at commit 642215d), the mean is +0.013 mV, the sigma 0.723 mV (sample standard deviation) and the worst sample -1.626 mV. On the schematic (``signoff sim signoff/opamp1.toml offset --samples 30 --schematic`` at commit 813d869, the same sizes) the same seeds gave a mean of -0.094 mV, a sigma of 0.715 mV and a worst sample of +1.471 mV. The extracted netlist draws each finger as a device of its own, so the mismatch draws of the two netlists are not the same numbers. The row is a stretch row at 1 mV and is met. The layout of commit 813d869, with only the input pair common-centroid, read 0.926 mV (section Layout).

The swing bench steps the DC differential output of the open-loop set-up and reads the incremental gain at 1 Hz, and finds each edge of the range where it stays at or above 80 dB on a grid of 7.8 mV in the drive. The high side starts at 2.75 V and steps out until the gain is lost, then narrows the bracket by regula falsi on the gain in dB, and the low side starts at the mirror of the high edge. Edges near 2.75 V cost seven ac runs a point, against 28 for the bisection that the bench used before, and both searches land on the same grid point (section Bench run time). The range is 5.44 to 5.58 V over the nine points. In runs on the schematic at tt 27 C, ss 85 C and ff 0 C, XOP leaves saturation first at the upper edge, at about 2.6 V of differential output, and the gain crosses 80 dB near 2.84 V as XKN and XGN reach their saturation voltage. The lower edge mirrors it.

The noise bench reads the input-referred density at 10 Hz, 1 kHz and 100 kHz in the open-loop set-up. At tt, 27 C after extraction it reads 982 nV/rtHz at 10 Hz, 92.4 nV/rtHz at 1 kHz and 16.8 nV/rtHz at 100 kHz. Fitted as W + K / f through the 1 kHz and 100 kHz figures, the flicker part equals the white floor of about 14 nV/rtHz near 41 kHz.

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

``opsizer design designs/opamp1.toml signoff/opamp1.limits.toml build/gmid build/opamp1/design.toml`` keeps the topology, the branch currents and the unit devices, and chooses five sizes from the targets of designs/opamp1.toml. Every target lies at or inside its limit, and the step refuses one that does not. A target that its own prediction misses at any point stops it with exit 1 and no output file, with the target, the figure and the point in the message. The kit comes from the limits file, must match PDK and must lie under PDK_ROOT.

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
     - 2 x 52.84 um x 52.84 um per side, 8.4 pF
   * - cascode width (8 fingers)
     - gm of the cascode at least 2.2 x gm1 at every point, without its body transconductance
     - 78.08 um, L = 0.6 um
   * - triode length
     - Gneg at most half of GR at tt, 27 C
     - 66 um
   * - second-stage width
     - the smallest of a list that keeps 65 deg and 8 dB of margin at every point
     - 2 um in 1 um fingers, L = 1 um (gm2 of 28 uS at tt, 27 C)

Each device is looked up in the gm/ID tables at its branch current and its finger width, with VDS and VSB from assumed node voltages (cascode source 1.38 V, pMOS load drain 2.85 V) and from the gate voltages found on the way. The capacitances are PSP's intrinsic values plus the gate overlaps and the drain junction. The sense and degeneration resistances and the cmim capacitance per um^2 come from a small ngspice run at each point. The predictions then come from four pieces:

* a three-node model of the differential half circuit (cascode source, first-stage output, output) with gm1, gm + gmb of the cascode, gm2, Cc, the Miller capacitance of the second stage and every conductance and capacitance on the three nodes; its response is the loop gain in unity feedback, read by opsizer.loopgain for the margins over every crossing;
* a six-node common-mode network with the shared cascode gates, driven by the CMFB current into the pMOS load node, with the degenerated error pair, its diode pole, the mirror into the CMFB loads and the RC of the sense string;
* input noise as the sum of 4kT gamma gm and gm^2 times the flicker density of the pair, the sinks and both pMOS loads, referred through gm1;
* the supply current as the sum of the branch currents.

The main sweep of the tables is of one 10 um finger at every length, VSB, VDS and VGS. Narrow fingers carry a few percent more or less current per um than that (at tt, 27 C, L = 4 um, VDS = 1 V and VGS = 0.9 V for the nMOS and 1.0 V for the pMOS, the nMOS carries 6% less per um at 1 um and 0.2% more at 0.5 um, the pMOS 8% more at 1 um and 3.6% more at 2 um, against 10 um), so ``opsizer gmid`` also sweeps fingers of 0.5, 1, 2 and 4 um at VSB = 0 on every second VGS and VDS point, which adds about a tenth to the sweep points. A lookup adds the difference between the finger width and 10 um at the same length, VDS and VGS to the main sweep, in logarithms for currents, conductances and positive capacitances, and interpolates between finger widths in log(W). Fingers of 10 um or more read the main sweep. The noise points stay those of the 10 um finger, and the correction taken at VSB = 0 is applied at every VSB. tests/test_gmid.py compares the lookup with a direct ngspice operating point of a single finger at 1, 1.5 and 2 um: the current agrees within 0.6%, where the 10 um lookup was off by more than twice as much.

The common-mode model needs the cascode gates. Both sides share vcn and vcp, which come from one diode stack each, so in common mode both cascodes pull them through Cgs and Cgd. A model with ideal cascode gates predicted 24.7 dB of CM gain margin where ngspice read 11.5 dB, and ngspice read 24.5 dB with 100 pF added from vcp to vdd and from vcn to ground.

The agreement test (tests/test_agreement.py) renders build/opamp1/design.toml and runs the ac, loop, cmloop, noise and supply benches on the schematic at tt, 27 C. At commit 7d3a98e (the same functions run once by hand on that design) it read:

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - ngspice, schematic
     - Tolerance
   * - dc_gain_db
     - 104.7
     - 104.1
     - 6 dB
   * - ugb_mhz
     - 4.56
     - 4.56
     - 2 times
   * - pm_deg
     - 69.0
     - 70.9
     - 10 deg
   * - gm_db
     - 10.4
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
     - 70.5
     - 72.2
     - 10 deg
   * - cmfb_gm_db
     - 11.5
     - 13.3
     - 3 dB

At commit 813d869, with the tables of 10 um fingers only, the DC gain was predicted 1.2 dB high (105.1 against 103.9 dB), the phase margin 2.7 deg low and the CM gain margin 1.7 dB low.

The same test halves gm1 in a copy of the prediction inputs, which must fail at least the noise tolerance.

The step also predicts the phase margin with the Ahuja capacitors halved: 46.9 to 53.1 deg over the nine points. The planted fault tests/faults/ahuja_cap_halved.patch removes one of the two cmim units per side, and in the run above it failed phase_margin. The input pair shrunk to 1.78 um fingers (tests/faults/input_pair_quarter.patch) failed input_noise, and the Metal5 bar from outp to outn (tests/faults/output_short.patch) failed lvs.

Refine step
-----------

The design step keeps the branch currents, the mirror unit and most lengths as written in designs/opamp1.toml, so it never sizes the supply current. ``opsizer refine`` starts from its result and chooses 17 variables inside the bounds of [refine.bounds] in designs/opamp1.toml: the reference count of the bias diode XB0 (which sets the unit current, ibias / reference), the tail, sink, output-sink, error-tail and bias-branch currents, the finger count of the negative-conductance tails, the lengths of the input pair, the cascodes and both unit devices, the finger widths of the input pair and the cascode, the Ahuja capacitor side, the second-stage width and the triode length. Every current is drawn as a whole count of the unit device, and the netlist's multipliers follow from it. opsizer refuses a sizes file whose currents and multipliers disagree. The topology does not change.

The objective is the least supply current with every target of designs/opamp1.toml met at all nine points on the schematic: dc gain, UGB, phase and gain margin, noise, common-mode phase and gain margin, supply current and the 100 mV saturation margin of the design step. Area only breaks ties. One evaluation renders the candidate and runs the ac, loop, cmloop, noise and supply benches and the design step's saturation operating point at the nine points, 54 ngspice runs, one thread each, spread over the cores. A run that fails counts as a failed candidate.

refine is a trust region around the best candidate so far. Inside the box, COBYLA minimises the current on the design step's equations, corrected at each point and figure by what ngspice read at the box's centre (the saturation margins are moved by the change of each device's headroom, which the equations give as a sum of gate voltages). The cheapest rounding of the currents to whole unit devices that the corrected model still passes is simulated. A better candidate doubles the box, a worse one halves it, and a box that has shrunk below 1% of the range starts again from the best candidate with a new seeded start point, three times at most. The budget is a count of batches, never a time. ``make refine`` runs 12 batches with seed 1 (about seven minutes on six cores), and ``make promote-refined`` makes its result the committed sizes.

The blind optimiser is the same COBYLA from a seeded random point inside the same bounds, on ngspice alone, with no design-step start and no equations. Both were given 16 batches (864 ngspice runs) at seeds 1, 2 and 3, with the commands that ``make refine-study STUDY_EVALUATIONS=16`` runs, six at a time with ``--jobs 1``, at commit 642215d. ``opsizer study`` made the table from their history files. A run reaches refine's best when its best feasible current comes within 2% of it.

.. list-table::
   :header-rows: 1

   * - Method
     - Seed
     - Least current meeting every target
     - Worst margin of that candidate, or of the best one
     - ngspice runs to within 2% of 45.39 uA
   * - refine
     - 1
     - 45.39 uA
     - +0.175
     - 324
   * - refine
     - 2
     - 46.06 uA
     - +0.171
     - 216
   * - refine
     - 3
     - 45.53 uA
     - +0.126
     - 756
   * - blind
     - 1
     - none
     - -10.0 (the loop bench reads positive feedback at tt, 0 C)
     - not reached
   * - blind
     - 2
     - none
     - -2.29 (saturation margin at ff, 85 C)
     - not reached
   * - blind
     - 3
     - none
     - -1.25 (UGB at ss, 85 C)
     - not reached

Refine reached 46.29 uA or less after 432 ngspice runs on the mean of its three seeds. No blind run found a candidate that meets every target within 864 runs, so the ratio of runs needed is more than 2.0. The margin is normalised per target (10 dB of gain, 1 MHz, 10 deg, 3 dB of gain margin, 2 nV/rtHz, 10 uA, 100 mV), so -1 is a miss of one such unit. The start, the design step's result, read 73.52 uA with every target met.

The refined design
~~~~~~~~~~~~~~~~~~

``make promote-refined REFINE_SEED=3 REFINE_EVALUATIONS=16`` reproduced seed 3's result exactly, and we laid it out and signed it off in a separate work tree of commit 642215d (``make promote``, ``tests/faults/make_patches.py``, then ``signoff run signoff/opamp1.toml`` on 6 cores). Seed 3 was taken over seed 1, 0.14 uA cheaper, because its gain margin on the schematic is 8.20 dB against 8.00 dB, and extraction costs about 1.7 dB of it. Its tail is 16 uA, the sinks 2 uA, the loads 4 + 6 uA and the second stage 6.3 uA per side, with a 116.64/1.8 um input pair in 9.72 um fingers, a 70.72/0.5 um cascode, a 5/1 um second stage and two 44.6 um cmim units per side.

.. list-table:: worst figure of each row after extraction
   :header-rows: 1

   * - Row
     - Limit
     - Design step
     - Refined (seed 3)
   * - dc_gain
     - at least 90 dB
     - 99.816 dB (ff temp=85)
     - 103.69 dB (ff temp=85)
   * - unity_gain_bandwidth
     - at least 3 MHz
     - 3.6946 MHz (ss temp=85)
     - 3.7919 MHz (ss temp=85)
   * - phase_margin
     - at least 60 deg
     - 65.608 deg (ff temp=27)
     - 70.046 deg (ff temp=0)
   * - gain_margin
     - at least 6 dB
     - 9.0179 dB (ff temp=85)
     - 7.1653 dB (ff temp=85)
   * - input_noise
     - at most 25 nV/rtHz
     - 19.669 nV/rtHz (ss temp=85)
     - 19.327 nV/rtHz (ss temp=85)
   * - cmfb_phase_margin
     - at least 45 deg
     - 67.511 deg (ff temp=85)
     - 83.713 deg (ff temp=85)
   * - cmfb_gain_margin
     - at least 6 dB
     - 13.546 dB (ff temp=85)
     - 22.161 dB (ff temp=85)
   * - supply_current
     - at most 100 uA
     - 74.2 uA (ff temp=85)
     - 45.118 uA (ff temp=85)
   * - offset_sigma
     - at most 1 mV
     - 0.72274 mV (tt, sigma of 30 samples)
     - 0.96521 mV (tt, sigma of 30 samples)
   * - area
     - at most 30000 um2
     - 26995 um2 (the bounding box of opamp1)
     - 25686 um2 (the bounding box of opamp1)
   * - output_swing
     - at least 4 V
     - 5.4374 V (ff temp=85)
     - no figure
   * - powerup_differential
     - at most 10 mV
     - 0.00015892 mV (ff temp=0)
     - 8.9512e-05 mV (ff temp=85)
   * - powerup_common_mode
     - at least -50, at most 50 mV
     - 45.179 mV (ss temp=0)
     - -59.503 mV (ss temp=0), missed
   * - slow_ramp_differential
     - at most 10 mV
     - 0.2647 mV (ff temp=85)
     - 0.35182 mV (ss temp=85)
   * - slow_ramp_settled
     - at most 10 mV
     - 0.00015958 mV (ff temp=0)
     - 2.0019e-07 mV (ss temp=0)
   * - slow_ramp_common_mode
     - at least -50, at most 50 mV
     - 45.179 mV (ss temp=0)
     - -1650 mV (tt temp=0), missed
   * - slow_ramp_vcm_differential
     - at most 10 mV
     - 0.15903 mV (ss temp=85)
     - 0.35183 mV (ss temp=85)
   * - slow_ramp_vcm_common_mode
     - at least -50, at most 50 mV
     - 45.179 mV (ss temp=0)
     - -1650 mV (tt temp=0), missed
   * - fast_ramp_differential
     - at most 10 mV
     - 0.00015969 mV (ff)
     - 8.7612e-05 mV (ff)
   * - fast_ramp_common_mode
     - at least -50, at most 50 mV
     - 40.742 mV (tt)
     - -55.287 mV (ff), missed
   * - late_bias_differential
     - at most 10 mV
     - 0.00015973 mV (ff)
     - 8.7497e-05 mV (ff)
   * - late_bias_common_mode
     - at least -50, at most 50 mV
     - 40.742 mV (tt)
     - -55.287 mV (ff), missed

The refined design meets every locked row of the specification after extraction, with 39% less supply current and 5% less area, and the three faults were caught. It fails five of our own power-up rows, so it is not signed off (SIGNOFF FAIL), and the committed sizes stay those of the design step. After a 1 ms supply ramp its outputs stay at ground at all nine points (common mode 1650 mV below vcm, with and without vcm ramped along), and after the powerup bench the output common mode ends 55 to 60 mV below vcm at the three 0 C points (after the two fast ramps at ff, 0 C), against our limit of 50 mV. The swing bench gave no figure at six of the nine points, and the offset sigma rose to 0.965 mV, so two stretch rows lose their margin as well. refine judges only the targets of designs/opamp1.toml at the operating point, so none of these figures reached it. The power-up benches cost about a minute each, and a refine that keeps them would need a cheaper test of the latched state first.

First cut
---------

The first cut was sized by hand, with the same topology, branch currents and unit devices. It had a 96/2 um input pair in 8 um fingers, a 96/0.6 um cascode, an 8/1 um second stage (gm2 of 52 uS), a 70 um triode length, two 53.5 um cmim units per side (8.6 pF) and an error pair of 1/8 um on one shared 4 uA tail. Its hand figures were 14.1 nV/rtHz of thermal floor at ss, 85 C (19.2 nV/rtHz simulated with flicker), 3.55 MHz at ss, 85 C with the wcs capacitors, gmc / gm1 of 2.27 to 2.32, the Ahuja pole pair near 19 MHz and about 109 dB of gain (110 dB simulated). It signed off after C-only extraction at commit 44cad3e with 106.2 dB, 3.64 MHz, 76.6 deg and 10.0 dB at its worst points. The design step narrowed the second stage to 2 um, which took the phase margin to about 70 deg and made the halved-capacitor fault visible.

