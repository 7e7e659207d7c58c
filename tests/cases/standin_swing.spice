* Stand-in for opamp1 whose differential output clips smoothly, for the swing bench test only.
* vod = V tanh(A vin / V) with A = {standin_gain}, and V = {standin_high} for positive and {standin_low} for
* negative outputs, followed by one pole at 100 Hz. The incremental gain is A (1 - (vod / V)^2).
* The 1 MOhm nets are there for the swing bench's nodesets, most of which it reads back from the first run.
.subckt opamp1 inp inn outp outn vcm ibias cmfb_out cmfb_in vdd vss
Bclip s vss V = v(inp,inn) > 0 ? {standin_high} * tanh({standin_gain} * v(inp,inn) / {standin_high})
+ : {standin_low} * tanh({standin_gain} * v(inp,inn) / {standin_low})
Rpole s y 1k noisy=0
Cpole y vss 1.5915u
Ep outp vcm y vss 0.5
En outn vcm y vss -0.5
Rbias ibias vss 100k noisy=0
Rcm cmfb_out vss 1meg noisy=0
Rload vdd vss 33k noisy=0
Rtail tail vss 1meg noisy=0
Rxp xp vss 1meg noisy=0
Rxn xn vss 1meg noisy=0
Rpp pp vss 1meg noisy=0
Rpn pn vss 1meg noisy=0
Rnode_cm cm vss 1meg noisy=0
Rnode_ngm ngm vss 1meg noisy=0
Rnode_vbp vbp vss 1meg noisy=0
Rnode_vcp vcp vss 1meg noisy=0
Rnode_vcn vcn vss 1meg noisy=0
Rnode_vcn_mid vcn_mid vss 1meg noisy=0
Rnode_etail etail vss 1meg noisy=0
Rnode_etail_cm etail_cm vss 1meg noisy=0
Rnode_eref eref vss 1meg noisy=0
Rnode_o1p o1p vss 1meg noisy=0
Rnode_o1n o1n vss 1meg noisy=0
Rnode_ngp ngp vss 1meg noisy=0
Rnode_ngn ngn vss 1meg noisy=0
.ends opamp1
