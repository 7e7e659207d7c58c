* integrator1_control loaded through d_cosim, three periods after a reset
.param vdd=3.3

* 10 MHz clock and a reset released after three cycles, in the middle of a low clock half
Vclock clock 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
Vreset reset 0 pwl(0 {vdd} 375n {vdd} 376n 0)

Ainputs [clock reset] [d_clock d_reset] inputs
.model inputs adc_bridge in_low={vdd / 2} in_high={vdd / 2}

Acontrol [d_clock d_reset] [ d_a d_a_n d_b d_b_n d_in0 d_in0_n d_in1 d_in1_n d_in2 d_in2_n d_cm0
+ d_cm0_n d_cm1 d_cm1_n d_cm2 d_cm2_n d_dac0 d_dac0_n d_dac1 d_dac1_n d_dac2 d_dac2_n d_straight
+ d_straight_n d_crossed d_crossed_n d_straight_out d_straight_out_n d_crossed_out d_crossed_out_n d_rst d_rst_n d_inv d_step d_sel0 d_sel1 d_sel2 ] control
.model control d_cosim simulation="$ROOT/build/integrator1/integrator1_control.so"

Aoutputs [ d_a d_a_n d_b d_b_n d_in0 d_in0_n d_in1 d_in1_n d_in2 d_in2_n d_cm0 d_cm0_n d_cm1 d_cm1_n
+ d_cm2 d_cm2_n d_dac0 d_dac0_n d_dac1 d_dac1_n d_dac2 d_dac2_n d_straight d_straight_n d_crossed
+ d_crossed_n d_straight_out d_straight_out_n d_crossed_out d_crossed_out_n d_rst d_rst_n d_inv d_step d_sel0 d_sel1 d_sel2 ]
+ [ a a_n b b_n in0 in0_n in1 in1_n in2 in2_n cm0 cm0_n cm1 cm1_n cm2 cm2_n dac0 dac0_n dac1 dac1_n
+ dac2 dac2_n straight straight_n crossed crossed_n straight_out straight_out_n crossed_out crossed_out_n rst rst_n inv step sel0 sel1 sel2 ] outputs
.model outputs dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

.control
set num_threads=1
tran 1n 8.5u
wrdata integrator1_control.data a a_n b b_n in0 in0_n in1 in1_n in2 in2_n cm0 cm0_n cm1 cm1_n cm2 cm2_n dac0 dac0_n dac1 dac1_n dac2 dac2_n straight straight_n crossed crossed_n straight_out straight_out_n crossed_out crossed_out_n rst rst_n inv step sel0 sel1 sel2
.endc
.end
