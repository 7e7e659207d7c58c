* pair, a small circuit for the finger check
.subckt pair inp inn out ibias vdd vss

* bias
XB0 ibias ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
XB1 vbp ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
XB2 vbp vbp vdd vdd sg13_hv_pmos w=4u l=4u ng=2

* pair with a mirror load
XT tail ibias vss vss sg13_hv_nmos w=2u l=4u ng=1 m=2
XIP xp inp tail vss sg13_hv_nmos w=8u l=2u ng=4
XIN out inn tail vss sg13_hv_nmos w=8u l=2u ng=4
XLP xp xp vdd vdd sg13_hv_pmos w=4u l=1u ng=2
XLN out xp vdd vdd sg13_hv_pmos w=4u l=1u ng=2
XC0 out xp cap_cmim w=10u l=10u
XC1 out xp cap_cmim w=10u l=10u

* twin branches that only their own nets tell apart
XA1 na vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1
XA2 na na vss vss sg13_hv_nmos w=1u l=4u ng=1
XD1 nd vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1
XD2 nd nd vss vss sg13_hv_nmos w=1u l=4u ng=1

* series resistor
XR0 out r1 vss rppd w=0.5u l=20u
XR1 r1 ibias vss rppd w=0.5u l=20u
.ends pair
