* opamp1 differential loop gain in unity feedback, two-run loop probe at both outputs
* The deck writes loop_vinj.dat and loop_iinj.dat, and opsizer.loopgain turns them into pm_deg and gm_db.
.param vdd=3.3 vcm=1.65
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ib vdd ibias 2u
Xdut inp inn outp outn vcm ibias cmfb cmfb vdd 0 opamp1
Clp outp 0 5p
Cln outn 0 5p
.nodeset v(outp)={vcm} v(outn)={vcm} v(inp)={vcm} v(inn)={vcm} v(cmfb)=2.27
.include $ROOT/benches/opamp1.nodeset

* loop probe, outp to inn and outn to inp
Vxp xp outp 0
Vxn xn outn 0
Vp inn xp dc 0 ac 0.5
Vn inp xn dc 0 ac 0.5 180
Ip 0 xp dc 0 ac 0
In 0 xn dc 0 ac 0 180

.save v(xp) v(xn) v(inp) v(inn) i(Vxp) i(Vxn) i(Vp) i(Vn)
.control
set wr_singlescale
set wr_vecnames

* voltage injection
ac dec 20 10m 1g
let vx = v(xp) - v(xn)
let vy = v(inn) - v(inp)
wrdata loop_vinj.dat vx vy

* current injection
alter @Vp[acmag] = 0
alter @Vn[acmag] = 0
alter @Ip[acmag] = 0.5
alter @In[acmag] = 0.5
ac dec 20 10m 1g
let ix = i(Vxp) - i(Vxn)
let iy = i(Vn) - i(Vp)
wrdata loop_iinj.dat ix iy
.endc
.end
