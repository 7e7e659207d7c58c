* opamp1 open-loop differential gain and unity-gain bandwidth
* The 1 GOhm resistors close the loop at DC only, through the 1 kF capacitors to ground.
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
Eod vod 0 outp outn 1
.nodeset v(outp)={vcm} v(outn)={vcm} v(inp)={vcm} v(inn)={vcm} v(cmfb)=2.27
.include $ROOT/benches/opamp1.nodeset
.save v(vod)
.control
ac lin 1 1m 1m
let dc_gain_db = vdb(vod)
print dc_gain_db
ac dec 20 10k 1g
meas ac ugb when vdb(vod)=0
let ugb_mhz = ugb / 1e6
print ugb_mhz
.endc
.end
