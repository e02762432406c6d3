.subckt bias iota ifol pd pdb vdd vss

* beta multiplier
* every nmos mirror device is built from 2u units, so the row can be drawn in a symmetric order
xn1a ng ng vss vss sg13_hv_nmos w=2u l=2u         ; two units, 10 uA at 0.3 V overdrive, long for the mirrors
xn1b ng ng vss vss sg13_hv_nmos w=2u l=2u
xn2a pg ng rs vss sg13_hv_nmos w=2u l=2u         ; k = 4 from eight units against the two of xn1
xn2b pg ng rs vss sg13_hv_nmos w=2u l=2u
xn2c pg ng rs vss sg13_hv_nmos w=2u l=2u
xn2d pg ng rs vss sg13_hv_nmos w=2u l=2u
xn2e pg ng rs vss sg13_hv_nmos w=2u l=2u
xn2f pg ng rs vss sg13_hv_nmos w=2u l=2u
xn2g pg ng rs vss sg13_hv_nmos w=2u l=2u
xn2h pg ng rs vss sg13_hv_nmos w=2u l=2u
xr rs vss vss rppd w=1u l=56.3u b=0              ; 15 kOhm sets 10 uA at tt with the 2u units, rppd for its low corner spread
xp3a ng pg vdd vdd sg13_hv_pmos w=8u l=2u         ; same overdrive as xn1, two units between those of xp4
xp3b ng pg vdd vdd sg13_hv_pmos w=8u l=2u
xp4a pg pg vdd vdd sg13_hv_pmos w=8u l=2u         ; as xp3, the diode side of the pair
xp4b pg pg vdd vdd sg13_hv_pmos w=8u l=2u

* outputs
xotaa iota ng vss vss sg13_hv_nmos w=2u l=2u     ; two units, as xn1, 10 uA
xotab iota ng vss vss sg13_hv_nmos w=2u l=2u
xfola ifol ng vss vss sg13_hv_nmos w=2u l=2u     ; two units, as xn1, 10 uA
xfolb ifol ng vss vss sg13_hv_nmos w=2u l=2u

* start-up
* kick stays high while ng is low and pulls pg down; once xsense conducts, only the
* pull-up current of about 40 nA flows, which the diode pair holds down at the fast corner
xkick kx kick vss vss sg13_hv_nmos w=1u l=1u
xken pg pdb kx vss sg13_hv_nmos w=1u l=0.45u
xsense kick ng vss vss sg13_hv_nmos w=1u l=2u
xleak kick vss lk lk sg13_hv_pmos w=0.4u l=100u   ; weak pull-up
xdrop1 lk lk ld ld sg13_hv_pmos w=0.4u l=10u
xdrop2 ld ld vdd vdd sg13_hv_pmos w=0.4u l=10u
xpre kick pdb vdd vdd sg13_hv_pmos w=0.4u l=2u    ; kick precharged in power-down for a fast wake

* power-down
xpdp pg pdb vdd vdd sg13_hv_pmos w=1u l=0.4u
xpdn ng pd vss vss sg13_hv_nmos w=1u l=0.45u
.ends bias
