* opamp1 model library stand-in, one section
.lib tt_27
.subckt opamp1 inp inn outp outn vcm ibias cmfb_out cmfb_in vdd vss
N1 inp inn outp outn vcm ibias cmfb_out cmfb_in vdd vss opamp1_va
.model opamp1_va opamp1 gain_db=104.1 ugb=4.61e6 pm=67.5 slew_rise=1.5e6 slew_fall=0.5e6 swing=5.66
+ cm_bandwidth=1e6 cin=0.1e-12 idd=73.4e-6 ibias_nominal=2e-6 vbias=0.88 vos=0
.ends opamp1
.control
pre_osdi $ROOT/build/models/opamp1.osdi
.endc
.endl tt_27
