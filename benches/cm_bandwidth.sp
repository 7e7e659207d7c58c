* opamp1 output common mode following vcm, in unity differential feedback
* cm_bandwidth_mhz is where the common mode falls 3 dB below its value at 1 kHz.
.param vdd=3.3 vcm=1.65
Vdd vdd 0 {vdd}
Vcm vcm 0 dc {vcm} ac 1
Ib vdd ibias 2u
Xdut outn outp outp outn vcm ibias cmfb cmfb vdd 0 opamp1
Clp outp 0 5p
Cln outn 0 5p
Ecm cm 0 vol='(v(outp) + v(outn)) / 2'
.nodeset v(outp)={vcm} v(outn)={vcm} v(cmfb)=2.27
.include $ROOT/benches/opamp1.nodeset
.control
ac dec 20 1k 1g
meas ac low find vdb(cm) at=1k
meas ac corner when vdb(cm)={low - 3} fall=1
let cm_bandwidth_mhz = corner / 1e6
print cm_bandwidth_mhz
.endc
.end
