.subckt gain_boost in ref out ib pd vdd vss
* the pmos bulks sit at vdd so that the body effect holds v_sg 0.4 V above the cascode v_gs.
xtail s ib vdd vdd sg13_hv_pmos w=8u l=2u     ; 8 uA from the 10 uA reference, 0.8 of xref in ota_core
xin out in s vdd sg13_hv_pmos w=12u l=2u      ; 4 uA at 0.2 V overdrive, a matched pair with xref
xref d ref s vdd sg13_hv_pmos w=12u l=2u
xload1 d d vss vss sg13_hv_nmos w=6u l=2u     ; 0.16 V overdrive, long for matching of the mirror
xload2 out d vss vss sg13_hv_nmos w=6u l=2u
xpd out pd vss vss sg13_hv_nmos w=1u l=0.45u  ; minimum size, pulls the cascode gate low in power-down
* compensation, about 0.25 pF of pmos gate to vdd, puts the boost loop's crossing near 8 MHz,
* below the fold-node pole. Without it the two loops crossed near 33 MHz with 47 and 51 deg of margin at tt.
* A cap_cmim here, with its 55 mOhm series resistor, stalled the dc sweeps of the gain bench.
xcomp vdd out vdd vdd sg13_hv_pmos w=10u l=8u
.ends gain_boost
