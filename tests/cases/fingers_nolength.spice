* a transistor without its length
.subckt amp out in tail vss
X1 out in tail vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u pre_layout=0
.ends amp
