* opamp1 power-up in unity feedback, with a differential kick after the ramp
* A latched second stage would hold the outputs apart after the kick is released.
.param vdd=3.3 vcm=1.65
Vdd vdd 0 pwl(0 0 10u {vdd})
Vcm vcm 0 pwl(0 0 10u {vcm})

* reference held at its own supply
* An ideal 2 uA source from vdd keeps driving ibias while vdd is near 0 V, which the reference
* mirror cannot do. Hung from vdd, it left ff, 85 C with a time step too small at ibias just after
* the kick was released.
Vref vref 0 {vdd}
Ib vref ibias 2u
* the reference line's own capacitance
Cib ibias 0 1p

Xdut outn outp outp outn vcm ibias cmfb cmfb vdd 0 opamp1
Clp outp 0 5p
Cln outn 0 5p
* kick: pull outp towards vdd and outn towards ground through 10 kOhm between 20 and 30 us
Vkick kick 0 pwl(0 0 20u 0 21u 1 30u 1 31u 0)
* behavioural conductances, because ngspice's hysteretic switch stalls the time step here
Bkp outp vdd I = v(kick) * (v(outp) - v(vdd)) / 10k
Bkn outn 0 I = v(kick) * v(outn) / 10k
* At the default reltol ngspice stops with a time step too small just after the kick is released,
* although the outputs settle within 3 us.
* While the supply was below about 1.2 V, Newton's method diverged in the error amplifier's rppd
* string at some points and the run stopped with a time step too small. 1 TOhm from every node to
* ground keeps it converging.
* KLU factors the R and C netlist about three times faster than ngspice's default solver.
.option method=gear reltol=1e-4 rshunt=1e12 klu
.save v(outp) v(outn)
.tran 0.5u 60u uic
.meas tran cm_ramp_mv find par('(v(outp)+v(outn))*500-1000*vcm') at=19u
.meas tran od_ramp_mv find par('(v(outp)-v(outn))*1000') at=19u
.meas tran od_kick_mv find par('(v(outp)-v(outn))*1000') at=29u
.meas tran top_kick_v max v(outp) from=21u to=30u
.meas tran cm_end_mv find par('(v(outp)+v(outn))*500-1000*vcm') at=60u
.meas tran od_end_mv max par('abs(v(outp)-v(outn))*1000') from=50u to=60u
.end
