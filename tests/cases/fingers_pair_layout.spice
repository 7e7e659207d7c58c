* pair as Magic would extract it, a line per finger
X0 ibias ibias vss vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=4u
X1 a_500_200# ibias vss vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=4u
X2 a_500_200# a_500_200# vdd vdd sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=4u
X3 vdd a_500_200# a_500_200# vdd sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=4u
X4 a_100_200# ibias vss vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=4u
X5 vss ibias a_100_200# vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=4u
X6 a_300_200# inp a_100_200# vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u
X7 a_100_200# inp a_300_200# vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u
X8 a_300_200# inp a_100_200# vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u
X9 a_100_200# inp a_300_200# vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u
X10 out inn a_100_200# vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u
X11 a_100_200# inn out vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u
X12 out inn a_100_200# vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u
X13 a_100_200# inn out vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u
X14 a_300_200# a_300_200# vdd vdd sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X15 vdd a_300_200# a_300_200# vdd sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X16 out a_300_200# vdd vdd sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X17 vdd a_300_200# out vdd sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X18 out a_300_200# cap_cmim l=10u w=10u
X19 out a_300_200# cap_cmim l=10u w=10u
X20 a_700_200# a_500_200# vdd vdd sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=4u
X21 a_700_200# a_700_200# vss vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=4u
X22 a_900_200# a_500_200# vdd vdd sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=4u
X23 a_900_200# a_900_200# vss vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=4u
X24 out a_1100_200# vss rppd l=20u w=0.5u
X25 a_1100_200# ibias vss rppd l=20u w=0.5u
X26 a_100_200# a_100_200# a_100_200# vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=4u
X27 vdd vdd vdd vdd sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
