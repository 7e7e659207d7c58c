* integrator1: run pairs for the offset, input step, DAC step and rotation figures, from one control
* Every copy is the switched-capacitor network with an opamp1 of its own, and all copies share the control,
* so every pair sees the same clock and sequence. The zero copy (zero input, equal capacitors, no offset)
* is the off copy of the offset, input step and rotation pairs. For the rotation pair that is the equal
* capacitors' zero-input step: at zero input only charge injection and offset move charge, and the 5%
* larger capacitor changes that part by 5% of a step that is already well under 0.01% of the input step.
* Ideal elements: the supply, vcm, the input and DAC voltages and ibias are sources, because they come from
* outside the integrator, and the control reaches the switch gates through XSPICE bridges at 0 V and vdd.
* The clock is an XSPICE NAND gate that feeds back on itself, so its edges stay digital events.
* The planted offset (Vos) and the larger capacitors (integrator1_large) exist only in this bench.
* The clock is 5 MHz (2 us phases). After an INV change opamp1 must move each output by up to the whole
* differential output, about 2 V after 32 periods, and its outputs fall at only about 0.6 V/us.
.param vdd=3.3 vcm=1.65 vin=0.1 vdac=0.06 offset=5m big=1.05
.param clock=200n period={26 * clock}
.include $ROOT/build/cells/integrator1.spice
.csparam g={integrator1_g} vin={vin} vdac={vdac} big={big} clock={clock} stop={36 * period} tmax={clock}

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vicm vicm 0 {vcm}
Vin_p vin_p 0 {vcm + vin / 2}
Vin_n vin_n 0 {vcm - vin / 2}
Vdac_high dac_high 0 {vcm + vdac / 2}
Vdac_low dac_low 0 {vcm - vdac / 2}

* control: the clock starts at half a clock period, so that it rises at odd multiples of it; the reset
* holds for two periods and is released in a low half of the clock
Vstart start 0 pwl(0 0 {clock / 2 - 1n} 0 {clock / 2} {vdd})
Aclock [d_start d_clock] d_clock clock_gate
.model clock_gate d_nand(rise_delay={clock / 2} fall_delay={clock / 2})
Vreset reset 0 pwl(0 {vdd} {2 * period} {vdd} {2 * period + 1n} 0)
Ainputs [start reset] [d_start d_reset] to_logic
.model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2})
Acontrol [d_clock d_reset] [d_a d_a_n d_b d_b_n d_in0 d_in0_n d_in1 d_in1_n d_in2 d_in2_n d_cm0 d_cm0_n
+ d_cm1 d_cm1_n d_cm2 d_cm2_n d_dac0 d_dac0_n d_dac1 d_dac1_n d_dac2 d_dac2_n d_straight d_straight_n
+ d_crossed d_crossed_n d_straight_out d_straight_out_n d_crossed_out d_crossed_out_n d_rst d_rst_n d_inv d_step d_sel0 d_sel1 d_sel2] control
.model control d_cosim simulation="$ROOT/build/integrator1/integrator1_control.so"
Aoutputs [d_a d_a_n d_b d_b_n d_in0 d_in0_n d_in1 d_in1_n d_in2 d_in2_n d_cm0 d_cm0_n d_cm1 d_cm1_n
+ d_cm2 d_cm2_n d_dac0 d_dac0_n d_dac1 d_dac1_n d_dac2 d_dac2_n d_straight d_straight_n d_crossed
+ d_crossed_n d_straight_out d_straight_out_n d_crossed_out d_crossed_out_n d_rst d_rst_n d_inv d_step d_sel0 d_sel1 d_sel2]
+ [a a_n b b_n in0 in0_n in1 in1_n in2 in2_n cm0 cm0_n cm1 cm1_n cm2 cm2_n dac0 dac0_n dac1 dac1_n
+ dac2 dac2_n straight straight_n crossed crossed_n straight_out straight_out_n crossed_out crossed_out_n rst rst_n inv step sel0 sel1 sel2] to_level
.model to_level dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* offset on: the planted offset in series with opamp1's inp, zero input
Xoffset_on vicm vicm vicm vicm vicm vcm n_p_offset_on n_n_offset_on amp_outp_offset_on amp_outn_offset_on
+ sum_p_offset_on sum_n_offset_on out_p_offset_on out_n_offset_on
+ a a_n b b_n in0 in0_n in1 in1_n in2 in2_n cm0 cm0_n cm1 cm1_n cm2 cm2_n dac0 dac0_n dac1 dac1_n dac2 dac2_n
+ straight straight_n crossed crossed_n straight_out straight_out_n crossed_out crossed_out_n rst rst_n vdd 0 integrator1
Vos n_p_offset_on inp_offset_on {offset}
Xamp_offset_on inp_offset_on n_n_offset_on amp_outp_offset_on amp_outn_offset_on vcm ibias_offset_on cmfb_offset_on cmfb_offset_on vdd 0 opamp1
Ib_offset_on vdd ibias_offset_on 2u

* zero input, no offset: the off copy of both the offset and the input step pairs
Xzero vicm vicm vicm vicm vicm vcm n_p_zero n_n_zero amp_outp_zero amp_outn_zero
+ sum_p_zero sum_n_zero out_p_zero out_n_zero
+ a a_n b b_n in0 in0_n in1 in1_n in2 in2_n cm0 cm0_n cm1 cm1_n cm2 cm2_n dac0 dac0_n dac1 dac1_n dac2 dac2_n
+ straight straight_n crossed crossed_n straight_out straight_out_n crossed_out crossed_out_n rst rst_n vdd 0 integrator1
Xamp_zero n_p_zero n_n_zero amp_outp_zero amp_outn_zero vcm ibias_zero cmfb_zero cmfb_zero vdd 0 opamp1
Ib_zero vdd ibias_zero 2u

* input step on: 100 mV differential DC input
Xstep_on vin_p vin_n vicm vicm vicm vcm n_p_step_on n_n_step_on amp_outp_step_on amp_outn_step_on
+ sum_p_step_on sum_n_step_on out_p_step_on out_n_step_on
+ a a_n b b_n in0 in0_n in1 in1_n in2 in2_n cm0 cm0_n cm1 cm1_n cm2 cm2_n dac0 dac0_n dac1 dac1_n dac2 dac2_n
+ straight straight_n crossed crossed_n straight_out straight_out_n crossed_out crossed_out_n rst rst_n vdd 0 integrator1
Xamp_step_on n_p_step_on n_n_step_on amp_outp_step_on amp_outn_step_on vcm ibias_step_on cmfb_step_on cmfb_step_on vdd 0 opamp1
Ib_step_on vdd ibias_step_on 2u

* DAC step on: bit +1, zero input
Xdac_on vicm vicm vicm dac_high dac_low vcm n_p_dac_on n_n_dac_on amp_outp_dac_on amp_outn_dac_on
+ sum_p_dac_on sum_n_dac_on out_p_dac_on out_n_dac_on
+ a a_n b b_n in0 in0_n in1 in1_n in2 in2_n cm0 cm0_n cm1 cm1_n cm2 cm2_n dac0 dac0_n dac1 dac1_n dac2 dac2_n
+ straight straight_n crossed crossed_n straight_out straight_out_n crossed_out crossed_out_n rst rst_n vdd 0 integrator1
Xamp_dac_on n_p_dac_on n_n_dac_on amp_outp_dac_on amp_outn_dac_on vcm ibias_dac_on cmfb_dac_on cmfb_dac_on vdd 0 opamp1
Ib_dac_on vdd ibias_dac_on 2u

* DAC step off: bit -1, the same two DAC voltages exchanged
Xdac_off vicm vicm vicm dac_low dac_high vcm n_p_dac_off n_n_dac_off amp_outp_dac_off amp_outn_dac_off
+ sum_p_dac_off sum_n_dac_off out_p_dac_off out_n_dac_off
+ a a_n b b_n in0 in0_n in1 in1_n in2 in2_n cm0 cm0_n cm1 cm1_n cm2 cm2_n dac0 dac0_n dac1 dac1_n dac2 dac2_n
+ straight straight_n crossed crossed_n straight_out straight_out_n crossed_out crossed_out_n rst rst_n vdd 0 integrator1
Xamp_dac_off n_p_dac_off n_n_dac_off amp_outp_dac_off amp_outn_dac_off vcm ibias_dac_off cmfb_dac_off cmfb_dac_off vdd 0 opamp1
Ib_dac_off vdd ibias_dac_off 2u

* rotation on: the variant with input capacitor 0 of each side 5% larger, 100 mV input
Xrotation_on vin_p vin_n vicm vicm vicm vcm n_p_rotation_on n_n_rotation_on amp_outp_rotation_on amp_outn_rotation_on
+ sum_p_rotation_on sum_n_rotation_on out_p_rotation_on out_n_rotation_on
+ a a_n b b_n in0 in0_n in1 in1_n in2 in2_n cm0 cm0_n cm1 cm1_n cm2 cm2_n dac0 dac0_n dac1 dac1_n dac2 dac2_n
+ straight straight_n crossed crossed_n straight_out straight_out_n crossed_out crossed_out_n rst rst_n vdd 0 integrator1_large
Xamp_rotation_on n_p_rotation_on n_n_rotation_on amp_outp_rotation_on amp_outn_rotation_on vcm ibias_rotation_on cmfb_rotation_on cmfb_rotation_on vdd 0 opamp1
Ib_rotation_on vdd ibias_rotation_on 2u

.include $ROOT/benches/integrator1.nodeset
* The input branches float while the reset holds (every phase is low), which leaves the operating point
* without a DC path at their plates. 1 TOhm from every node to ground gives one. The tolerances are
* ngspice's defaults, with trtol at the 1 that ngspice sets for a deck with XSPICE devices (a trtol of
* 7 ended runs with a time step too small). The largest step is one clock period, so that a quiet
* phase takes ten steps. KLU: on the extracted netlists a run at tt took 24.5 minutes with it and more
* than 66 minutes without it, although with KLU the periods with INV high take many more Newton
* iterations (about ten times as many on the schematic).
.option method=gear rshunt=1e12 klu
.save v(out_p_offset_on) v(out_n_offset_on) v(sum_p_offset_on) v(sum_n_offset_on) v(out_p_zero) v(out_n_zero) v(sum_p_zero) v(sum_n_zero)
.save v(out_p_step_on) v(out_n_step_on) v(sum_p_step_on) v(sum_n_step_on) v(out_p_dac_on) v(out_n_dac_on) v(sum_p_dac_on) v(sum_n_dac_on)
.save v(out_p_dac_off) v(out_n_dac_off) v(sum_p_dac_off) v(sum_n_dac_off) v(out_p_rotation_on) v(out_n_rotation_on) v(sum_p_rotation_on) v(sum_n_rotation_on)
.save v(inv) v(step) v(sel0) v(sel1) v(sel2)

.control
let tick = clock / 10
tran $&tick $&stop 0 $&tmax
let inv = v(inv)
let step = v(step)
let sel0 = v(sel0)
let sel1 = v(sel1)
let sel2 = v(sel2)
let od_offset_on = v(out_p_offset_on) - v(out_n_offset_on)
let sd_offset_on = v(sum_p_offset_on) - v(sum_n_offset_on)
let od_zero = v(out_p_zero) - v(out_n_zero)
let sd_zero = v(sum_p_zero) - v(sum_n_zero)
let od_step_on = v(out_p_step_on) - v(out_n_step_on)
let sd_step_on = v(sum_p_step_on) - v(sum_n_step_on)
let od_dac_on = v(out_p_dac_on) - v(out_n_dac_on)
let sd_dac_on = v(sum_p_dac_on) - v(sum_n_dac_on)
let od_dac_off = v(out_p_dac_off) - v(out_n_dac_off)
let sd_dac_off = v(sum_p_dac_off) - v(sum_n_dac_off)
let od_rotation_on = v(out_p_rotation_on) - v(out_n_rotation_on)
let sd_rotation_on = v(sum_p_rotation_on) - v(sum_n_rotation_on)
* a uniform time scale keeps the data files small
linearize od_offset_on sd_offset_on od_zero sd_zero od_step_on sd_step_on od_dac_on sd_dac_on od_dac_off sd_dac_off od_rotation_on sd_rotation_on inv step sel0 sel1 sel2
* each pair writes integrator1.data and integrator1.par into a folder of its own
shell mkdir -p offset step dac rotation
wrdata offset/integrator1.data od_offset_on sd_offset_on od_zero sd_zero inv step sel0 sel1 sel2
echo "g $&g" > offset/integrator1.par
echo "vin 0" >> offset/integrator1.par
echo "vdac 0" >> offset/integrator1.par
echo "big 1" >> offset/integrator1.par
wrdata step/integrator1.data od_step_on sd_step_on od_zero sd_zero inv step sel0 sel1 sel2
echo "g $&g" > step/integrator1.par
echo "vin $&vin" >> step/integrator1.par
echo "vdac 0" >> step/integrator1.par
echo "big 1" >> step/integrator1.par
wrdata dac/integrator1.data od_dac_on sd_dac_on od_dac_off sd_dac_off inv step sel0 sel1 sel2
echo "g $&g" > dac/integrator1.par
echo "vin 0" >> dac/integrator1.par
echo "vdac $&vdac" >> dac/integrator1.par
echo "big 1" >> dac/integrator1.par
wrdata rotation/integrator1.data od_rotation_on sd_rotation_on od_zero sd_zero inv step sel0 sel1 sel2
echo "g $&g" > rotation/integrator1.par
echo "vin $&vin" >> rotation/integrator1.par
echo "vdac 0" >> rotation/integrator1.par
echo "big $&big" >> rotation/integrator1.par
.endc
.end
