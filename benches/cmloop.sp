* opamp1 common-mode loop gain, two-run loop probe between cmfb_out and cmfb_in
* The deck writes cmloop_vinj.dat and cmloop_iinj.dat, and opsizer.loopgain turns them into pm_deg and gm_db.
* The inputs are held at AC through 1 GOhm and 1 kF, as in the ac bench. With the outputs wired to the inputs,
* the input common mode follows the output and closes a positive loop with a large gain at DC through the first
* stage. With the probe open, that loop puts a right-half-plane pole into T, which then starts at -180 deg and has
* no readable margin. It falls below 0 dB decades below the crossover, so holding the inputs leaves the margins as they are.
.param vdd=3.3 vcm=1.65
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ib vdd ibias 2u
Xdut inp inn outp outn vcm ibias cmfb_out cmfb_in vdd 0 opamp1
Rfp outp inn 1G
Rfn outn inp 1G
Cfp inn 0 1k
Cfn inp 0 1k
Clp outp 0 5p
Cln outn 0 5p
.nodeset v(outp)={vcm} v(outn)={vcm} v(inp)={vcm} v(inn)={vcm} v(cmfb_out)=2.27 v(cmfb_in)=2.27
.include $ROOT/benches/opamp1.nodeset

* loop probe, error amplifier output to the load gates
Vx x cmfb_out 0
Vi cmfb_in x dc 0 ac 1
Ii 0 x dc 0 ac 0

.save v(x) v(cmfb_in) i(Vx) i(Vi)
.control
set wr_singlescale
set wr_vecnames

* voltage injection
ac dec 20 10m 1g
let vx = v(x)
let vy = v(cmfb_in)
wrdata cmloop_vinj.dat vx vy

* current injection
alter @Vi[acmag] = 0
alter @Ii[acmag] = 1
ac dec 20 10m 1g
let ix = i(Vx)
let iy = -i(Vi)
wrdata cmloop_iinj.dat ix iy
.endc
.end
