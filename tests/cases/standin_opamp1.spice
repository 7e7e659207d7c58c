* Stand-in for opamp1 built from ideal elements, for bench tests only.
* Differential gain 1e5 with one pole at 50 Hz (unity gain at 5 MHz), one noisy 10 kOhm
* resistor in series with inp, and 33 kOhm from vdd to vss.
.subckt opamp1 inp inn outp outn vcm ibias cmfb_out cmfb_in vdd vss
R1 inp a 10k
G1 vss y a inn 1m
Ry y vss 100meg noisy=0
Cy y vss 31.831p
Ep outp vcm y vss 0.5
En outn vcm y vss -0.5
Rbias ibias vss 100k noisy=0
Rcm cmfb_out vss 1meg noisy=0
Rload vdd vss 33k noisy=0
.ends opamp1
