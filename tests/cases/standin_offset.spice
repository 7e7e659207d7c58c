* Stand-in for opamp1 with a planted input offset, for the offset bench test only.
* A source of {standin_vos} in series with inp, positive at the amplifier side, in front of a differential
* gain of 1e5 with one pole at 50 Hz.
.subckt opamp1 inp inn outp outn vcm ibias cmfb_out cmfb_in vdd vss
Vos a inp {standin_vos}
G1 vss y a inn 1m
Ry y vss 100meg noisy=0
Cy y vss 31.831p
Ep outp vcm y vss 0.5
En outn vcm y vss -0.5
Rbias ibias vss 100k noisy=0
Rcm cmfb_out vss 1meg noisy=0
Rload vdd vss 33k noisy=0
.ends opamp1
