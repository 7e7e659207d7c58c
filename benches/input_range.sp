* opamp1 input common-mode range on the schematic
* Run by `make input-range`, which puts the models of each point in front of this deck. Device
* parameters are probed by name, so the deck reads the schematic and not an extracted netlist.
* Unity differential feedback through E sources that shift the inputs by v(sh) against the outputs,
* while the common-mode loop holds the outputs at vcm. The range is where the input pair, the tail,
* the cascodes and the cascode-source sinks all keep vds at or above vdss.
.param vdd=3.3 vcm=1.65
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ib vdd ibias 2u
Vsh sh 0 0
Xdut inp inn outp outn vcm ibias cmfb cmfb vdd 0 opamp1
Ep inp outn sh 0 1
En inn outp sh 0 1
Clp outp 0 5p
Cln outn 0 5p
.include opamp1.nodeset

.control
set num_threads=1
save v(inp) v(outp) v(outn) @n.xdut.xip.nsg13_hv_nmos[vsat] @n.xdut.xt.nsg13_hv_nmos[vsat]
save @n.xdut.xcp.nsg13_hv_nmos[vsat] @n.xdut.xsp.nsg13_hv_nmos[vsat]
* Each edge is swept outwards from vcm. Swept from a starved tail upwards instead, the outputs stay
* in a second state with their common mode near 1 V until the input common mode passes about 1.1 V.
foreach direction -1 1
  if $direction lt 0
    dc Vsh 0 -0.9 -0.005
  else
    dc Vsh 0 0.7 0.005
  end
  let pair = @n.xdut.xip.nsg13_hv_nmos[vsat]
  let tail = @n.xdut.xt.nsg13_hv_nmos[vsat]
  let cascode = @n.xdut.xcp.nsg13_hv_nmos[vsat]
  let sink = @n.xdut.xsp.nsg13_hv_nmos[vsat]

  * smallest margin of the four, as (a + b - |a - b|) / 2
  let worst = (pair + tail - abs(pair - tail)) / 2
  let worst = (worst + cascode - abs(worst - cascode)) / 2
  let worst = (worst + sink - abs(worst - sink)) / 2
  let output = (v(outp) + v(outn)) / 2
  if $direction lt 0
    meas dc icm_low_v find v(inp) when worst=0 cross=1
    meas dc output_cm_low_v find output when worst=0 cross=1
  else
    meas dc icm_high_v find v(inp) when worst=0 cross=1
    meas dc output_cm_high_v find output when worst=0 cross=1
  end
end
.endc
.end
