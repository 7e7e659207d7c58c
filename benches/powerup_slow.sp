* opamp1 slow power-up in unity feedback: 1 ms supply ramp with ibias and vcm present from the start
.param vdd=3.3 vcm=1.65
Vdd vdd 0 pwl(0 0 1m {vdd})
Vcm vcm 0 {vcm}

* reference held at its own supply
* An ideal 2 uA source from vdd would keep driving ibias while vdd is near 0 V, which the
* reference mirror cannot do, so it hangs from a separate supply that is up from the start.
Vref vref 0 {vdd}
Ib vref ibias 2u
* The reference line's own capacitance, 10 pF as from a bias distributor across the die. Inside the
* large oscillation of a copy without the clamp XB8, trapezoidal runs can stop with a time step too
* small at ibias: with 1 pF at tt, 27 C, and with 10 pF at ff, 0 C but not at tt, 27 C or ss, 85 C.
Cib ibias 0 10p

Xdut outn outp outp outn vcm ibias cmfb cmfb vdd 0 opamp1
Clp outp 0 5p
Cln outn 0 5p

* differential kicks
* The schematic is exactly symmetric and would carry no differential signal, so 20 nA
* pulses of 100 ns are pushed into outp and pulled out of outn every 25 us from 475 us to 1 ms (vdd 1.57 to 3.3 V).
Ikick outn outp pulse(0 20n 475u 10n 10n 100n 25u 22)

* At the default reltol ngspice stops with a time step too small inside an oscillation of
* the outputs, so the figure of a failing run would be lost.
* While the supply was below about 1.2 V, Newton's method diverged in the error amplifier's rppd
* string at some points and the run stopped with a time step too small. 1 TOhm from every node to
* ground keeps it converging.
* Trapezoidal integration keeps a growing oscillation growing at any time step, so the step is cut
* once it shows. Gear damped a stand-in's oscillation near 4 MHz from 60 mV to 4 mV at this 2 us
* largest step and at 50 ns alike (tests/test_powerup_benches.py).
* KLU factors the R and C netlist about three times faster than ngspice's default solver.
.option method=trap reltol=1e-4 rshunt=1e12 klu
.tran 2u 1.1m
* A max over a window past the end of a run reads 0 in ngspice, so every figure uses
* cm_end_mv, which fails when the run stops early.
.meas tran cm_end_mv find par('(v(outp)+v(outn))*500-1000*vcm') at=1.095m
* vdd passes 1.5 V at 455 us
.meas tran od_ramp_peak max par('abs(v(outp)-v(outn))*1000') from=455u to=1m
.meas tran od_end_peak max par('abs(v(outp)-v(outn))*1000') from=1.05m to=1.095m
.meas tran od_ramp_mv param='od_ramp_peak + 0 * cm_end_mv'
.meas tran od_end_mv param='od_end_peak + 0 * cm_end_mv'
.end
