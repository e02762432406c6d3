.subckt core sum out vref rst rstb s3 hi hib s2 vdd vss

* reset t cell
* The pmos beside sum sits in a well tied to vref, so that its drain junction has no
* bias. With the well at vdd it leaked 0.28 pA into sum at tt and 1.1 pA at fast, 85 C, on the schematic.
* 1.6 um against the 1 um nmos cancels channel charge at 1.5 v (tt 0.0 fC, slow -0.2, fast +0.2)
xtg1n sum rst m1 vss sg13_hv_nmos w=1u l=0.45u
xtg1p sum rstb m1 vref sg13_hv_pmos w=1.6u l=0.4u
* with its well at vdd, 2.5 um cancels the nmos charge
xtg2n m1 rst out vss sg13_hv_nmos w=1u l=0.45u
xtg2p m1 rstb out vdd sg13_hv_pmos w=2.5u l=0.4u
* minimum size, it only holds m1 at vref
xs3 m1 s3 vref vss sg13_hv_nmos w=0.5u l=0.45u

* range t cell
* tgb joins sum in the high range, so its pmos well is at vref as well and its width
* follows tga. p1 stays at or below vref in the low range, which keeps that drain reverse-biased.
xtgan sum hi m2 vss sg13_hv_nmos w=1u l=0.45u
xtgap sum hib m2 vref sg13_hv_pmos w=1.6u l=0.4u
xtgbn m2 hi p1 vss sg13_hv_nmos w=1u l=0.45u
xtgbp m2 hib p1 vref sg13_hv_pmos w=1.6u l=0.4u
xs2 m2 s2 vref vss sg13_hv_nmos w=0.5u l=0.45u

* capacitor bank, 25.82 um square is 1.00 pF at 1.5 fF/um2
* top plate (plus) on sum and p1, bottom plate on out
xc0 sum out cap_cmim w=25.82u l=25.82u
xc1 p1 out cap_cmim w=25.82u l=25.82u
xc2 p1 out cap_cmim w=25.82u l=25.82u
xc3 p1 out cap_cmim w=25.82u l=25.82u
xc4 p1 out cap_cmim w=25.82u l=25.82u
xc5 p1 out cap_cmim w=25.82u l=25.82u
xc6 p1 out cap_cmim w=25.82u l=25.82u
xc7 p1 out cap_cmim w=25.82u l=25.82u

.ends core
