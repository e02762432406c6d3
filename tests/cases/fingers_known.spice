* amp, extracted
.subckt amp out in vbn vbp vdd vss
X0 tail vbn vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X1 out in tail vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
Cw0 out tail 1.5e-16
X2 tail in out vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.76p ps=4.76u w=2u l=0.5u pre_layout=0
X3 out vbp vdd vdd sg13_hv_pmos ad=0.3p pd=3u as=0.5p ps=5u w=2u l=0.4u pre_layout=0
X4 out in tail vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.4p ps=2.4u w=2u l=0.5u pre_layout=0
X5 vdd vbp out vdd sg13_hv_pmos ad=0.7p pd=7u as=0.2p ps=2u w=2u l=0.4u pre_layout=0
X6 p1 out cap_cmim l=25.82u w=25.82u
Cw1 in vss 2.2e-16
.ends amp
