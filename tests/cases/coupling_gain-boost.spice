* gain_boost leaf, in: 2.45 fF in all
.subckt gain_boost in ref out ib pd vdd vss
X0 out in vss vss sg13_hv_nmos w=1u l=1u
C0 in vss 2.05f
C1 out in 0.4f
C2 out vss 5f
.ends gain_boost
