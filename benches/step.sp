* opamp1 single-ended slew rates and 0.1% settling of a 1 V differential step in unity feedback
* The step rides in series with the feedback: v(inp) = v(outn) + s/2 and v(inn) = v(outp) - s/2,
* so the differential output follows s, which rises by 1 V at 0.5 us.
.param vdd=3.3 vcm=1.65
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ib vdd ibias 2u
Xdut inp inn outp outn vcm ibias cmfb cmfb vdd 0 opamp1
Vsp inp outn pulse(0 0.5 0.5u 1n 1n 10u 20u)
Vsn outp inn pulse(0 0.5 0.5u 1n 1n 10u 20u)
Clp outp 0 5p
Cln outn 0 5p
.nodeset v(outp)={vcm} v(outn)={vcm} v(inp)={vcm} v(inn)={vcm} v(cmfb)=2.27
.include $ROOT/benches/opamp1.nodeset
.option method=gear
.save v(outp) v(outn)
.control
tran 2n 4u 0 10n
let vod = v(outp) - v(outn)
* slopes between 20% and 80% of each 0.5 V edge from vcm = 1.65 V
meas tran up_a when v(outp)=1.75 rise=1
meas tran up_b when v(outp)=2.05 rise=1
meas tran down_a when v(outn)=1.55 fall=1
meas tran down_b when v(outn)=1.25 fall=1
let slew_rise_v_per_us = 0.3 / (up_b - up_a) / 1e6
let slew_fall_v_per_us = 0.3 / (down_b - down_a) / 1e6
* 0.1% of the 1 V step: the last crossing of the 1 mV band about the value at 3.9 us
meas tran final find vod at=3.9u
let error = abs(vod - final)
meas tran leave when error=1m cross=last from=0.5u to=3.9u
let settle_us = (leave - 0.5u) * 1e6
print slew_rise_v_per_us slew_fall_v_per_us settle_us
.endc
.end
