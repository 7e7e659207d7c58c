* Stand-in for opamp1 whose input noise falls with frequency, for the noise bench test only.
* The plain stand-in with 15.915 nF across its noisy 10 kOhm resistor, so the input noise is 4kTR
* well below 1 kHz, 3 dB down at 1 kHz and 40 dB down at 100 kHz.
.subckt opamp1 inp inn outp outn vcm ibias cmfb_out cmfb_in vdd vss
R1 inp a 10k
C1 inp a 15.915n
G1 vss y a inn 1m
Ry y vss 100meg noisy=0
Cy y vss 31.831p
Ep outp vcm y vss 0.5
En outn vcm y vss -0.5
Rbias ibias vss 100k noisy=0
Rcm cmfb_out vss 1meg noisy=0
Rload vdd vss 33k noisy=0
.ends opamp1
