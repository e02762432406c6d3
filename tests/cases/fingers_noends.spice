* amp, cut short
.subckt amp out in tail vss
X1 out in tail vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X2 tail in out vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.76p ps=4.76u w=2u l=0.5u pre_layout=0
