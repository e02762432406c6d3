* channel macro, flat, with hand-set capacitors
* iin: to the outputs 0.985 fF, to the switch lines 0.057 fF, 7.742 fF in all
* xota_fm: 16.8 fF in all, xota_nb: 2.2 fF in all
.subckt channel iin vout rst_h rst_hb s3_h vdd vss
X0 iin xcore_out cap_cmim l=25.82u w=25.82u
X1 xcore_p1 xcore_out cap_cmim l=25.82u w=25.82u
X2 xota_fm xota_nb vss vss sg13_hv_nmos w=1u l=1u
C0 iin xcore_out 0.71f
C1 XCORE_P1 IIN 0.23f
C2 iin vout 0.045f
C3 rst_h iin 0.011f
C4 iin rst_hb 0.017f
C5 s3_h iin 0.029f
C6 iin vss 6.4f
C7 xota_fm vss 14.3f
C8 xota_nb xota_fm 2.2f
C9 xota_fm iin 0.3f
C10 xcore_out vss 40f
C11 xcore_p1 xcore_out 30f
C12 vout vss 2p
.ends channel
