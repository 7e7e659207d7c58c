* opamp1 input-referred noise density at 100 kHz
* Same open-loop set-up as the ac bench. The hold resistors are shorted by the 1 kF capacitors
* at 100 kHz, so only the opamp's own noise reaches the output.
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
Ep inp fbn vd 0 0.5
En inn fbp vd 0 -0.5
Clp outp 0 5p
.nodeset v(outp)={vcm} v(outn)={vcm} v(cmfb)=2.2
Cln outn 0 5p
.control
noise v(outp,outn) Vd lin 1 100k 100k
setplot noise1
let vn_100k = inoise_spectrum * 1e9
print vn_100k
.endc
.end
