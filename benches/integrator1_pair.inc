* integrator1 run pairs: sources, control and the run, shared by the four pair benches
* A pair bench sets periods (the periods its row judges), vin, vdac and big (the values of its .par
* file), includes this file, which brings the network, and places its on and off copies, each with
* an opamp1 of its own. width, delay and dead must equal the control's parameters.
* Ideal elements: the supply, vcm, the input and DAC voltages and ibias are sources, because they come from
* outside the integrator, and the control reaches the switch gates through XSPICE bridges at 0 V and vdd.
* The clock is 5 MHz (2 us phases). After an INV change opamp1 must move each output by up to the whole
* differential output, about 1.5 V after 24 periods of the step pair, and its outputs fall at only
* about 0.6 V/us.
.param vdd=3.3 vcm=1.65 signal=0.1 dac=0.06 offset=5m large=1.05
.param clock=200n width=10 delay=1 dead=2 period={2 * (width + delay + dead) * clock}

* The control's outputs change 250 ns after each clock edge, more than the largest time step. With
* d_cosim's default of 1 ns a rejected time step left the control one fast cycle early from then on.
.param latency=250n
.param release={2 * period} first={release + clock / 2 + latency}
.param stop={first + (periods - 1) * period + (2 * (width + delay + dead) - dead + 1) * clock}
.include $ROOT/build/cells/integrator1.spice
.csparam g={integrator1_g} vin={vin} vdac={vdac} big={big} clock={clock} width={width} delay={delay} dead={dead}
.csparam first={first} stop={stop} tmax={clock}

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vicm vicm 0 {vcm}
Vin_p vin_p 0 {vcm + signal / 2}
Vin_n vin_n 0 {vcm - signal / 2}
Vdac_high dac_high 0 {vcm + dac / 2}
Vdac_low dac_low 0 {vcm - dac / 2}

* control: the clock starts at half a clock period, so that it rises at odd multiples of it; the reset
* holds for two periods and is released in a low half of the clock, so A first rises half a clock
* period and the output latency later
Vstart start 0 pwl(0 0 {clock / 2 - 1n} 0 {clock / 2} {vdd})
Aclock [d_start d_clock] d_clock clock_gate
.model clock_gate d_nand(rise_delay={clock / 2} fall_delay={clock / 2})
Vreset reset 0 pwl(0 {vdd} {release} {vdd} {release + 1n} 0)
Ainputs [start reset] [d_start d_reset] to_logic
.model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2})
Acontrol [d_clock d_reset] [d_a d_a_n d_b d_b_n d_in0 d_in0_n d_in1 d_in1_n d_in2 d_in2_n d_cm0 d_cm0_n
+ d_cm1 d_cm1_n d_cm2 d_cm2_n d_dac0 d_dac0_n d_dac1 d_dac1_n d_dac2 d_dac2_n d_straight d_straight_n
+ d_crossed d_crossed_n d_straight_out d_straight_out_n d_crossed_out d_crossed_out_n d_rst d_rst_n d_inv d_step d_sel0 d_sel1 d_sel2] control
.model control d_cosim(simulation="$ROOT/build/integrator1/integrator1_control.so" delay={latency})
Aoutputs [d_a d_a_n d_b d_b_n d_in0 d_in0_n d_in1 d_in1_n d_in2 d_in2_n d_cm0 d_cm0_n d_cm1 d_cm1_n
+ d_cm2 d_cm2_n d_dac0 d_dac0_n d_dac1 d_dac1_n d_dac2 d_dac2_n d_straight d_straight_n d_crossed
+ d_crossed_n d_straight_out d_straight_out_n d_crossed_out d_crossed_out_n d_rst d_rst_n d_inv d_step d_sel0 d_sel1 d_sel2]
+ [a a_n b b_n in0 in0_n in1 in1_n in2 in2_n cm0 cm0_n cm1 cm1_n cm2 cm2_n dac0 dac0_n dac1 dac1_n
+ dac2 dac2_n straight straight_n crossed crossed_n straight_out straight_out_n crossed_out crossed_out_n rst rst_n inv step sel0 sel1 sel2] to_level
.model to_level dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* starting guesses of both opamps
.include $ROOT/benches/integrator1.nodeset

* The input branches float while the reset holds (every phase is low), which leaves the operating point
* without a DC path at their plates. 1 TOhm from every node to ground gives one. ngspice sets trtol
* to 1 for a deck with XSPICE devices, and a trtol of 7 ended runs with a time step too small.
* The largest step is one clock period, so that a quiet phase takes ten steps. reltol stays at its
* default: at 2e-3 the step and DAC pairs stopped with a time step too small at the floating top
* plate r_p0 at ff, and so did KLU in the rotation pair at tt.
.option method=gear rshunt=1e12
.save v(out_p_on) v(out_n_on) v(sum_p_on) v(sum_n_on) v(out_p_off) v(out_n_off) v(sum_p_off) v(sum_n_off)
.save v(inv) v(step) v(sel0) v(sel1) v(sel2) v(a) v(b)

.control
let tick = clock / 10
tran $&tick $&stop 0 $&tmax
let od_on = v(out_p_on) - v(out_n_on)
let sd_on = v(sum_p_on) - v(sum_n_on)
let od_off = v(out_p_off) - v(out_n_off)
let sd_off = v(sum_p_off) - v(sum_n_off)
let inv = v(inv)
let step = v(step)
let sel0 = v(sel0)
let sel1 = v(sel1)
let sel2 = v(sel2)
let a = v(a)
let b = v(b)
* a uniform time scale keeps the data file small
linearize od_on sd_on od_off sd_off inv step sel0 sel1 sel2 a b
wrdata integrator1.data od_on sd_on od_off sd_off inv step sel0 sel1 sel2 a b
echo "g $&g" > integrator1.par
echo "vin $&vin" >> integrator1.par
echo "vdac $&vdac" >> integrator1.par
echo "big $&big" >> integrator1.par
echo "clock $&clock" >> integrator1.par
echo "width $&width" >> integrator1.par
echo "delay $&delay" >> integrator1.par
echo "dead $&dead" >> integrator1.par
echo "first $&first" >> integrator1.par
.endc
