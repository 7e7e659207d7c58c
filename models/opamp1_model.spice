* opamp1 as its Verilog-A model, build/models/opamp1.osdi from `make model`
.subckt opamp1 inp inn outp outn vcm ibias cmfb_out cmfb_in vdd vss
+ gain_db=104 ugb=4.6e6 pm=67.5 slew_rise=1.5e6 slew_fall=0.5e6 swing=5.55 cm_bandwidth=1e6 cin=0.1e-12
+ idd=73.4e-6 ibias_nominal=2e-6 vbias=0.88 vos=0
N1 inp inn outp outn vcm ibias cmfb_out cmfb_in vdd vss opamp1_va
.model opamp1_va opamp1 gain_db={gain_db} ugb={ugb} pm={pm} slew_rise={slew_rise} slew_fall={slew_fall}
+ swing={swing} cm_bandwidth={cm_bandwidth} cin={cin} idd={idd} ibias_nominal={ibias_nominal} vbias={vbias}
+ vos={vos}
.ends opamp1

* The .osdi must be loaded before the netlist is parsed, and ROOT must name the repository as for
* the benches' nodeset include.
.control
pre_osdi $ROOT/build/models/opamp1.osdi
.endc
