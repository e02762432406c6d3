* one reference finger, then fingers that each differ from it in one key
.subckt apart a b c g h vss vdd
X0 a g b vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X2 b g a vss sg13_hv_nmos ad=0.5p pd=3.68u as=0.5p ps=3.68u w=1.5u l=0.45u pre_layout=0
X3 a g c vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X4 b h a vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X5 b g a a sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X6 b g a vss sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X7 b g a vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=1
X8 b g a vss sg13_hv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.2u w=1u l=0.45u pre_layout=0
Cw0 a b 1e-16
.ends apart
