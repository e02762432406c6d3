* ota_core leaf, fm: 10.7 fF in all
.subckt ota_core inp inn out ib pd pdb vdd vss fm fo
X0 fm inp tail tail sg13_hv_pmos w=1u l=1u
C0 fm vss 9.1f
C1 tail fm 1.6f
C2 tail vss 3f
C3 fo vss 9.3f
.ends ota_core
