* opamp1 differential output swing, the range where the open-loop DC gain stays at or above 80 dB
* Same open-loop set-up as the ac bench. At DC the 1 GOhm resistors close the loop, so the differential output
* follows the DC part of vd within 1/A. At 1 Hz the 1 kF capacitors hold the inputs, so the ac point reads the
* incremental open-loop gain at that output. The dominant pole sits near 30 Hz, so 1 Hz is within 0.01 dB of DC.
*
* Both edges are searched on a grid of 7.8 mV (2^-7 V) in vd. An edge is the DC differential output read back at
* the last drive that kept 80 dB, with the next grid point losing it. The high side starts at 2.75 V, near the edge
* at every corner, and steps out by 62.5 mV, doubling each time, until the gain falls below 80 dB. Inside a bracket
* the next drive is the grid point at or below a regula falsi estimate on the gain in dB, halving the value kept at
* an end that stays put twice (Illinois). The low side starts at the mirror of the high edge and steps by one grid
* point. Edges near 2.75 V on both sides cost seven ac runs: one at zero, four on the high side and two on the low.
* With keepopinfo every ac run leaves its operating point as a plot next to the ac one, which gives the seeds, the
* gain at zero and the read-back output without separate op runs.
* No figure is printed when the gain at zero output is below 80 dB, or when it holds out to +/-vdd, which no
* real output reaches.
.param vdd=3.3 vcm=1.65 vd_dc=0 first_run=1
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

* The first run takes the guesses in opamp1.nodeset, as the other benches do, with the outputs at
* vcm. Every later run is seeded with the first one's voltages at the nodes that the differential output does not
* move (bias, tail, cascode source, pMOS load, sense and error-amplifier nodes), and with the outputs where vd puts
* them. The drive is set with alterparam and reset, so that the output nodesets follow it. Without these seeds the
* extracted netlist falls back to gmin stepping at every run, which is about 15 times slower.
* The first-stage outputs (o1p, o1n) and the negative-conductance sources (ngp, ngn) move with the output, so only
* the first run has guesses there. Seeded at their zero-drive values, several runs at 85 C fell back to gmin
* stepping. Left out of the first run as well, that run took gmin stepping at ss and ff, over a minute at ff, 0 C.
* The inputs get no nodeset, because the E sources drive them and a nodeset there left a stand-in's input 0.7 uV
* off, which moved its gain.
.nodeset v(outp)={vcm+vd_dc/2} v(outn)={vcm-vd_dc/2} v(cmfb)=2.27
.if (first_run == 1)
.include $ROOT/benches/opamp1.nodeset
.else
.nodeset v(ibias)={seed_ibias} v(xdut.tail)={seed_tail} v(xdut.xp)={seed_xp} v(xdut.xn)={seed_xn}
.nodeset v(xdut.pp)={seed_pp} v(xdut.pn)={seed_pn} v(xdut.cm)={seed_cm} v(xdut.ngm)={seed_ngm}
.nodeset v(xdut.vbp)={seed_vbp} v(xdut.vcp)={seed_vcp} v(xdut.vcn)={seed_vcn} v(xdut.vcn_mid)={seed_vcn_mid}
.nodeset v(xdut.etail)={seed_etail} v(xdut.etail_cm)={seed_etail_cm} v(xdut.eref)={seed_eref}
.endif
.save v(outp) v(outn) v(ibias) v(xdut.tail) v(xdut.xp) v(xdut.xn) v(xdut.pp) v(xdut.pn) v(xdut.cm) v(xdut.ngm)
.save v(xdut.vbp) v(xdut.vcp) v(xdut.vcn) v(xdut.vcn_mid) v(xdut.etail) v(xdut.etail_cm) v(xdut.eref)

.option keepopinfo

.control
let least = 1e4
let grid = 0.5 / 64
let limit = @vdd[dc]
let start = 2.75
let stride = 0.0625
let gain = 0
let output = 0
let zero = 0
let high = 0
let low = 0
let found = 1

* ngspice reads a vector that the op plot lacks from const, so -1 there marks an opamp without internal
* nodes (the Verilog-A model). Such an opamp keeps the first run's guesses in every run, because ngspice
* rejects a nodeset on a missing node whose value is a parameter.
let xdut.tail = -1

* gain and seeds at zero
ac lin 1 1 1
let const.gain = mag(v(outp) - v(outn))
setplot previous
let seed = v(ibias)
alterparam seed_ibias = $&seed
if v(xdut.tail) ge 0
  foreach net tail xp xn pp pn cm ngm vbp vcp vcn vcn_mid etail etail_cm eref
    let seed = v(xdut.$net)
    alterparam seed_$net = $&seed
  end
  alterparam first_run = 0
end
let const.zero = v(outp) - v(outn)
setplot const
if gain lt least
  let found = 0
  echo swing: the gain at zero output is below 80 dB
end

* the level in dB stops 20 dB down, so that a dead output neither stalls the estimate nor meets db() at zero
let level_zero = -20
if gain gt least / 10
  let level_zero = db(gain / least)
end
if start gt limit
  let start = limit
end

foreach side 1 -1
  if found
    let held = 0
    let lost = 0
    let upper = level_zero
    let lower = 0
    let kept = 0
    let edge = zero
    let next = start
    while next gt 0
      let drive = $side * next
      alterparam vd_dc = $&drive
      reset
      ac lin 1 1 1
      let const.gain = mag(v(outp) - v(outn))
      setplot previous
      let const.output = v(outp) - v(outn)
      setplot const
      let level = -20
      if gain gt least / 10
        let level = db(gain / least)
      end

      * held or lost
      if gain ge least
        let held = next
        let edge = output
        let upper = level
        if kept eq 1
          let lower = lower / 2
        end
        let kept = 1
      else
        let lost = next
        let lower = level
        if kept eq -1
          let upper = upper / 2
        end
        let kept = -1
      end

      * outward steps until the gain is lost
      if lost eq 0
        let next = held + stride
        let stride = 2 * stride
        if next gt limit
          let next = limit * (held lt limit)
        end
      else
        * regula falsi onto the grid
        let estimate = held + (lost - held) * upper / (upper - lower)
        let next = floor(estimate / grid) * grid
        if next lt held + grid
          let next = held + grid
        end
        if next gt ceil(lost / grid) * grid - grid
          let next = ceil(lost / grid) * grid - grid
        end
        let next = next * (lost - held gt grid)
      end
    end

    if lost eq 0
      let found = 0
      echo swing: the gain holds 80 dB out to vdd on side $side
    else
      if $side gt 0
        let high = edge
      else
        let low = edge
      end
    end

    * low side from the mirror of the high edge
    let start = held + grid * (held lt grid)
    let stride = grid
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
