.subckt lshift a ab y yb vdd vss

* latch
* long pull-ups lose to the inputs with 1.08 v on their gates at slow
xn1 n1 a vss vss sg13_hv_nmos w=2u l=0.45u
xn2 n2 ab vss vss sg13_hv_nmos w=2u l=0.45u
xp1 n1 n2 vdd vdd sg13_hv_pmos w=0.5u l=1u
xp2 n2 n1 vdd vdd sg13_hv_pmos w=0.5u l=1u

* both outputs are taken from n1 so that they move together
* the always-on pass gate stands in for the second inverter of the other path
xpgn n1 vdd n1d vss sg13_hv_nmos w=0.5u l=0.45u   ; half of xn5, which trims y against yb
xpgp n1 vss n1d vdd sg13_hv_pmos w=1.25u l=0.4u   ; half of xp5: at full width y led yb by 123 ps at slow
xn3 y n1d vss vss sg13_hv_nmos w=1u l=0.45u
xp3 y n1d vdd vdd sg13_hv_pmos w=2.5u l=0.4u
xn5 n1i n1 vss vss sg13_hv_nmos w=1u l=0.45u
xp5 n1i n1 vdd vdd sg13_hv_pmos w=2.5u l=0.4u
xn4 yb n1i vss vss sg13_hv_nmos w=1u l=0.45u
xp4 yb n1i vdd vdd sg13_hv_pmos w=2.5u l=0.4u

* matches the gate load of n1 on n2
xn6 n2d n2 vss vss sg13_hv_nmos w=2u l=0.45u
xp6 n2d n2 vdd vdd sg13_hv_pmos w=5u l=0.4u
.ends lshift
