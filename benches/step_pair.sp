* integrator1 input step pair: a 100 mV differential DC input against zero input, equal capacitors
.param periods=24 vin={signal} vdac=0 big=1
.include $ROOT/benches/integrator1_pair.inc

* input on
Xon vin_p vin_n vicm vicm vicm vcm n_p_on n_n_on amp_outp_on amp_outn_on sum_p_on sum_n_on out_p_on out_n_on
+ a a_n b b_n in0 in0_n in1 in1_n in2 in2_n cm0 cm0_n cm1 cm1_n cm2 cm2_n dac0 dac0_n dac1 dac1_n dac2 dac2_n
+ straight straight_n crossed crossed_n straight_out straight_out_n crossed_out crossed_out_n rst rst_n vdd 0 integrator1
Xamp_on n_p_on n_n_on amp_outp_on amp_outn_on vcm ibias_on cmfb_on cmfb_on vdd 0 opamp1
Ib_on vdd ibias_on 2u

* zero input
Xoff vicm vicm vicm vicm vicm vcm n_p_off n_n_off amp_outp_off amp_outn_off sum_p_off sum_n_off out_p_off out_n_off
+ a a_n b b_n in0 in0_n in1 in1_n in2 in2_n cm0 cm0_n cm1 cm1_n cm2 cm2_n dac0 dac0_n dac1 dac1_n dac2 dac2_n
+ straight straight_n crossed crossed_n straight_out straight_out_n crossed_out crossed_out_n rst rst_n vdd 0 integrator1
Xamp_off n_p_off n_n_off amp_outp_off amp_outn_off vcm ibias_off cmfb_off cmfb_off vdd 0 opamp1
Ib_off vdd ibias_off 2u
.end
