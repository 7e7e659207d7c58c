* integrator1 with ideal switches, opamp and capacitors, "on" and "off" copies of a run pair
* control.spice is written beside this deck for each run: the .param lines of the pair, the
* .tran line, and PWL sources for the switch enables and the markers.
.include control.spice
.param vcm=1.65 c=0.6p ci=2p gain=1e6

* With roff = 1e15 the DAC run stopped on a singular matrix, so roff stays at 1e13.
.model switch sw vt=1.65 vh=0.1 ron=10 roff=1e13

* one input capacitor, bottom (left) plate on the delayed phases
.subckt branch left_in left_cm left_dac node in cm dac a b vcm c=0.6p
Sin left left_in in 0 switch
Scm left left_cm cm 0 switch
Sdac left left_dac dac 0 switch
C left right {c}
Sa right vcm a 0 switch
Sb right node b 0 switch
.ends branch

.subckt integrator vin_p vin_n vdac_p vdac_n out_p out_n sum_p sum_n vcm vicm
+ a b in0 in1 in2 cm0 cm1 cm2 dac0 dac1 dac2 straight crossed rst
+ vos=0 big0=1 big1=1 big2=1
* input branches
Xp0 vin_p vicm vdac_p n_p in0 cm0 dac0 a b vcm branch c={c*big0}
Xp1 vin_p vicm vdac_p n_p in1 cm1 dac1 a b vcm branch c={c*big1}
Xp2 vin_p vicm vdac_p n_p in2 cm2 dac2 a b vcm branch c={c*big2}
Xn0 vin_n vicm vdac_n n_n in0 cm0 dac0 a b vcm branch c={c*big0}
Xn1 vin_n vicm vdac_n n_n in1 cm1 dac1 a b vcm branch c={c*big1}
Xn2 vin_n vicm vdac_n n_n in2 cm2 dac2 a b vcm branch c={c*big2}

* opamp with the planted offset in series with its positive input
Vos pin n_p {vos}
Ep outp vcm pin n_n {gain/2}
En outn vcm n_n pin {gain/2}
* The opamp inputs float while both swap sets are open. These capacitors hold them, so the
* outputs stay near their last value instead of leaking kilovolts through roff.
Cnp n_p 0 10f
Cnn n_n 0 10f

* INV swap on the integrator side of the opamp
Sstraight_np n_p sum_p straight 0 switch
Sstraight_nn n_n sum_n straight 0 switch
Sstraight_outp outn out_p straight 0 switch
Sstraight_outn outp out_n straight 0 switch
Scrossed_np n_p sum_n crossed 0 switch
Scrossed_nn n_n sum_p crossed 0 switch
Scrossed_outp outn out_n crossed 0 switch
Scrossed_outn outp out_p crossed 0 switch

* integrating capacitors and their reset
CIp sum_p out_p {ci}
CIn sum_n out_n {ci}
Srp out_p sum_p rst 0 switch
Srn out_n sum_n rst 0 switch
.ends integrator

Vcm vcm 0 {vcm}
Vicm vicm 0 {vcm}
Vinp_on inp_on 0 {vcm + vin_on / 2}
Vinn_on inn_on 0 {vcm - vin_on / 2}
Vdacp_on dacp_on 0 {vcm + dac_on / 2}
Vdacn_on dacn_on 0 {vcm - dac_on / 2}
Vinp_off inp_off 0 {vcm + vin_off / 2}
Vinn_off inn_off 0 {vcm - vin_off / 2}
Vdacp_off dacp_off 0 {vcm + dac_off / 2}
Vdacn_off dacn_off 0 {vcm - dac_off / 2}

Xon inp_on inn_on dacp_on dacn_on outp_on outn_on sump_on sumn_on vcm vicm
+ a b in0 in1 in2 cm0 cm1 cm2 dac0 dac1 dac2 straight crossed rst integrator
+ vos={vos_on} big0={big0} big1={big1} big2={big2}
Xoff inp_off inn_off dacp_off dacn_off outp_off outn_off sump_off sumn_off vcm vicm
+ a b in0 in1 in2 cm0 cm1 cm2 dac0 dac1 dac2 straight crossed rst integrator
+ vos={vos_off} big0={big0} big1={big1} big2={big2}

.control
run
let od_on = v(outp_on) - v(outn_on)
let sd_on = v(sump_on) - v(sumn_on)
let od_off = v(outp_off) - v(outn_off)
let sd_off = v(sump_off) - v(sumn_off)
let inv = v(inv)
let step = v(step)
let sel0 = v(sel0)
let sel1 = v(sel1)
let sel2 = v(sel2)
let a = v(a)
let b = v(b)
wrdata integrator1.data od_on sd_on od_off sd_off inv step sel0 sel1 sel2 a b
.endc
.end
