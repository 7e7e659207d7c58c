* opamp1 differential output swing, the range where the open-loop DC gain stays at or above 80 dB
* Same open-loop set-up as the ac bench. At DC the 1 GOhm resistors close the loop, so the differential output
* follows the DC part of vd within 1/A. At 1 Hz the 1 kF capacitors hold the inputs, so the ac point reads the
* incremental open-loop gain at that output. The dominant pole sits near 30 Hz, so 1 Hz is within 0.01 dB of DC.
*
* Each side is stepped out from zero in 0.5 V steps of vd until the gain falls below 80 dB, and the edge is then
* bisected to 7.8 mV. An edge is the DC differential output read back at the last drive that kept 80 dB.
* A 2.8 V edge takes 6 steps and 6 bisections, so a 5.6 V range costs 28 runs: a first op, the ac run at zero,
* 12 ac runs and one op per side.
* No figure is printed when the gain at zero output is below 80 dB, or when it holds out to +/-vdd, which no
* real output reaches.
.param vdd=3.3 vcm=1.65 vd_dc=0
.param seed_ibias=0.88 seed_tail=0.8 seed_xp=1.37 seed_xn=1.37 seed_pp=2.88 seed_pn=2.88 seed_cm=1.65
.param seed_vbp=2.26 seed_vcp=1.92 seed_vcn=2.3 seed_vcn_mid=1.02 seed_etail=0.61 seed_etail_cm=0.61 seed_eref=2.27 seed_ngm=0.83
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ib vdd ibias 2u
Vd vd 0 dc {vd_dc} ac 1
Xdut inp inn outp outn vcm ibias cmfb cmfb vdd 0 opamp1
Rfp outp fbp 1G
Rfn outn fbn 1G
Cfp fbp 0 1k
Cfn fbn 0 1k
Ep inp fbn vd 0 0.5
En inn fbp vd 0 -0.5
Clp outp 0 5p
Cln outn 0 5p

* Every run after the first is seeded with the first one's voltages at the nodes that the differential output
* does not move (bias, tail, cascode source, pMOS load, sense and error-amplifier nodes), and with the outputs
* where vd puts them. The first run starts from the typical corner's values of the same nodes. The drive is set with alterparam and reset, so
* that the output nodesets follow it. Without these seeds the extracted netlist falls back to gmin stepping
* at every run, which is about 15 times slower. The inputs get no nodeset, because the E sources drive them
* and a nodeset there left a stand-in's input 0.7 uV off, which moved its gain.
.nodeset v(outp)={vcm+vd_dc/2} v(outn)={vcm-vd_dc/2} v(cmfb)=2.27
.nodeset v(ibias)={seed_ibias} v(xdut.tail)={seed_tail} v(xdut.xp)={seed_xp} v(xdut.xn)={seed_xn}
.nodeset v(xdut.pp)={seed_pp} v(xdut.pn)={seed_pn} v(xdut.cm)={seed_cm} v(xdut.ngm)={seed_ngm}
.nodeset v(xdut.vbp)={seed_vbp} v(xdut.vcp)={seed_vcp} v(xdut.vcn)={seed_vcn} v(xdut.vcn_mid)={seed_vcn_mid}
.nodeset v(xdut.etail)={seed_etail} v(xdut.etail_cm)={seed_etail_cm} v(xdut.eref)={seed_eref}
.save v(outp) v(outn) v(ibias) v(xdut.tail) v(xdut.xp) v(xdut.xn) v(xdut.pp) v(xdut.pn) v(xdut.cm) v(xdut.ngm)
.save v(xdut.vbp) v(xdut.vcp) v(xdut.vcn) v(xdut.vcn_mid) v(xdut.etail) v(xdut.etail_cm) v(xdut.eref)

.control
let least = 1e4
let coarse = 0.5
let fine = 0.01
let limit = @vdd[dc]
let gain = 0
let output = 0
let high = 0
let low = 0
let found = 1

* seeds
op
let seed = v(ibias)
alterparam seed_ibias = $&seed
foreach net tail xp xn pp pn cm ngm vbp vcp vcn vcn_mid etail etail_cm eref
  let seed = v(xdut.$net)
  alterparam seed_$net = $&seed
end
setplot const

* gain at zero output
alterparam vd_dc = 0
reset
let gain = 0
ac lin 1 1 1
let const.gain = mag(v(outp) - v(outn))
setplot const
if gain lt least
  let found = 0
  echo swing: the gain at zero output is below 80 dB
end

foreach side 1 -1
  if found
    let held = 0
    let lost = 0
    let next = coarse
    while next gt 0
      let drive = $side * next
      alterparam vd_dc = $&drive
      reset
      let gain = 0
      ac lin 1 1 1
      let const.gain = mag(v(outp) - v(outn))
      setplot const
      if gain ge least
        let held = next
      else
        let lost = next
      end

      * outward steps until the gain is lost, then bisection
      if lost eq 0
        let next = held + coarse
        if next gt limit
          let next = limit * (held lt limit)
        end
      else
        let next = (held + lost) / 2 * (lost - held gt fine)
      end
    end

    if lost eq 0
      let found = 0
      echo swing: the gain holds 80 dB out to vdd on side $side
    else
      let drive = $side * held
      alterparam vd_dc = $&drive
      reset
      op
      let const.output = v(outp) - v(outn)
      setplot const
      if $side gt 0
        let high = output
      else
        let low = output
      end
    end
  end
end

if found
  let vout_high_v = high
  let vout_low_v = low
  let vout_pp_v = high - low
  print vout_high_v vout_low_v vout_pp_v
end
.endc
.end
