* opamp1 input-referred offset and output common mode, in unity differential feedback
* outp drives inn and outn drives inp, so the differential output equals the offset within 1/A.
* vos_mv is the source in series with inp that models the offset, positive at the transistor side: a positive
* offset drives outp above outn in open loop and reads as v(outp) - v(outn) > 0 here.
.param vdd=3.3 vcm=1.65
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ib vdd ibias 2u
Xdut outn outp outp outn vcm ibias cmfb cmfb vdd 0 opamp1
Clp outp 0 5p
Cln outn 0 5p

.nodeset v(outp)={vcm} v(outn)={vcm} v(cmfb)=2.27
.include $ROOT/benches/opamp1.nodeset

.control
op
let vos_mv = (v(outp) - v(outn)) * 1e3
let cm_error_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
print vos_mv cm_error_mv
.endc
.end
