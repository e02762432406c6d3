* channel, a few elements of the macro's flat netlist
.subckt channel iin vout vref rst s3 hi s2 pd vdd vss vddl
X21 iin out cap_cmim l=25.82u w=25.82u
X9 vss xcore_p1 cap_cmim l=25.82u w=25.82u
X8 xota_xcore_tail iin xota_fo xota_xcore_tail sg13_hv_pmos ad=5.9375p pd=31.63u as=5.9375p ps=31.63u w=31.25u l=1u pre_layout=0
Cw1 iin xota_xcore_tail 50f
Cw2 iin out 2.5e-15
Cw3 iin vss 1.2e-13
Cw4 xota_fo xota_xcore_tail 20f
.ends
