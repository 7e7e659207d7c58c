* opamp1 supply current with the outputs at vcm
* The bias source is fed from vdd, so the reference current is counted.
.param vdd=3.3 vcm=1.65
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ib vdd ibias 2u
Xdut inp inn outp outn vcm ibias cmfb cmfb vdd 0 opamp1
Rfp outp inn 1G
Rfn outn inp 1G
Clp outp 0 5p
Cln outn 0 5p
.nodeset v(outp)={vcm} v(outn)={vcm} v(inp)={vcm} v(inn)={vcm} v(cmfb)=2.27
.include $ROOT/benches/opamp1.nodeset
.control
op
let idd_ua = -i(Vdd) * 1e6
print idd_ua
.endc
.end
