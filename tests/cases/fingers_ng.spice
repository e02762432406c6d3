* a device of two fingers beside a single finger of the same width, and one of half the width
.subckt pair a b g vss
X0 a g b vss sg13_hv_nmos ad=0.76p pd=4.76u as=1.36p ps=9.36u w=4u l=0.45u ng=2 pre_layout=0
X1 b g a vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X2 a g b vss sg13_hv_nmos ad=0.38p pd=2.76u as=0.68p ps=5.36u w=2u l=0.45u ng=2 pre_layout=0
.ends pair
