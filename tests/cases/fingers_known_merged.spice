* amp, extracted
.subckt amp out in vbn vbp vdd vss
X0 tail vbn vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X1 out in tail vss sg13_hv_nmos ad=1.82p pd=11.82u as=1.16p ps=7.16u w=6u ng=3 l=0.5u pre_layout=0
Cw0 out tail 1.5e-16
X3 out vbp vdd vdd sg13_hv_pmos ad=0.5p pd=5u as=1.2p ps=12u w=4u ng=2 l=0.4u pre_layout=0
X6 p1 out cap_cmim l=25.82u w=25.82u
Cw1 in vss 2.2e-16
.ends amp
