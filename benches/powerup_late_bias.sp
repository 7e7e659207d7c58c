* opamp1 power-up in unity feedback with ibias switched on 20 us after a 1 us supply ramp
.param vdd=3.3 vcm=1.65
Vdd vdd 0 pwl(0 0 1u {vdd})
Vcm vcm 0 {vcm}

* reference held at its own supply
* An ideal 2 uA source from vdd would keep driving ibias while vdd is near 0 V, which the
* reference mirror cannot do, so it hangs from a separate supply. It is off until 20 us and
* then ramps to 2 uA in 1 us.
Vref vref 0 {vdd}
Ib vref ibias pwl(0 0 20u 0 21u 2u)
* the reference line's own capacitance
Cib ibias 0 1p

Xdut outn outp outp outn vcm ibias cmfb cmfb vdd 0 opamp1
Clp outp 0 5p
Cln outn 0 5p

* differential kicks
* The schematic is exactly symmetric and would carry no differential signal, so 20 nA
* pulses of 100 ns are pushed into outp and pulled out of outn every 10 us from 30 us to 60 us.
Ikick outn outp pulse(0 20n 30u 10n 10n 100n 10u 4)

* At the default reltol ngspice stops with a time step too small inside an oscillation of
* the outputs, so the figure of a failing run would be lost.
* While the supply was below about 1.2 V, Newton's method diverged in the error amplifier's rppd
* string at some points and the run stopped with a time step too small. 1 TOhm from every node to
* ground keeps it converging.
* KLU factors the R and C netlist about three times faster than ngspice's default solver.
.option method=gear reltol=1e-4 rshunt=1e12 klu
.tran 0.2u 80u
* A max over a window past the end of a run reads 0 in ngspice, so every figure uses
* cm_end_mv, which fails when the run stops early.
.meas tran cm_end_mv find par('(v(outp)+v(outn))*500-1000*vcm') at=79.5u
.meas tran od_end_peak max par('abs(v(outp)-v(outn))*1000') from=70u to=79.5u
.meas tran od_end_mv param='od_end_peak + 0 * cm_end_mv'
.end
