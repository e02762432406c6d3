.subckt gain_boost in ref out ib pd vdd vss
* the pmos bulks sit at vdd so that the body effect holds v_sg 0.4 V above the cascode v_gs.
xtail s ib vdd vdd sg13_hv_pmos w=8u l=2u
xin out in s vdd sg13_hv_pmos w=12u l=2u
xref d ref s vdd sg13_hv_pmos w=12u l=2u
xload1 d d vss vss sg13_hv_nmos w=6u l=2u
xload2 out d vss vss sg13_hv_nmos w=6u l=2u
xpd out pd vss vss sg13_hv_nmos w=1u l=0.45u
* compensation, about 0.25 pF of pmos gate to vdd, puts the boost loop's crossing near 11 MHz,
* below the fold-node pole. Without it the loop crossed at 37 MHz with 43 deg of margin at tt.
* A cap_cmim here, with its 55 mOhm series resistor, stalled the dc sweeps of the gain bench.
xcomp vdd out vdd vdd sg13_hv_pmos w=10u l=8u
.ends gain_boost
