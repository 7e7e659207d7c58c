* opamp1 input-referred noise density at 10 Hz, 1 kHz and 100 kHz
* Same open-loop set-up as the ac bench. The 1 kF capacitors short the hold resistors' noise at every point.
* At 10 Hz the 4.1 uV/rtHz of 1 GOhm meets 16 uOhm of capacitor, which leaves 6.5e-20 V/rtHz at each input,
* and the hold loop gain there is below 1e-8, so only the opamp's own noise reaches the output.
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
Cln outn 0 5p
.nodeset v(outp)={vcm} v(outn)={vcm} v(cmfb)=2.27
.include $ROOT/benches/opamp1.nodeset
.control
* one point a decade, 10 Hz to 100 kHz
noise v(outp,outn) Vd dec 1 10 100k
setplot noise1
let vn_10 = inoise_spectrum[0] * 1e9
let vn_1k = inoise_spectrum[2] * 1e9
let vn_100k = inoise_spectrum[4] * 1e9
print vn_10 vn_1k vn_100k
.endc
.end
