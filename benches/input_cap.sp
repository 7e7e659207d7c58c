* opamp1 input capacitance: the current into inp under the open-loop differential drive of the ac bench
* cin_ff is Im(i) / (2 pi f x 0.5 V) at 10 kHz, the capacitance from inp to ground that draws the same current.
.param vdd=3.3 vcm=1.65
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ib vdd ibias 2u
Vd vd 0 dc 0 ac 1
Xdut inp inn outp outn vcm ibias cmfb cmfb vdd 0 opamp1
Rfp outp fbp 1G
Rfn outn fbn 1G
Cfp fbp 0 1k
Cfn fbn 0 1k
Ep drive fbn vd 0 0.5
Vip drive inp 0
En inn fbp vd 0 -0.5
Clp outp 0 5p
Cln outn 0 5p
.nodeset v(outp)={vcm} v(outn)={vcm} v(inp)={vcm} v(inn)={vcm} v(cmfb)=2.27
.include $ROOT/benches/opamp1.nodeset
.control
ac lin 1 10k 10k
let cin_ff = imag(i(Vip)) / (2 * pi * 10k * 0.5) * 1e15
print cin_ff
.endc
.end
