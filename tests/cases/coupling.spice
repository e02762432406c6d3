* core, extracted, with hand-set capacitors: sum to out 0.98 fF, sum to p1 2.3 fF
.subckt core sum out p1 vss
X0 sum out cap_cmim l=25.82u w=25.82u
C0 sum out cap_cmim w=25.82u
+ l=25.82u
X1 p1 out cap_cmim l=25.82u w=25.82u
Cw0 sum out 0.52f
Cw1 OUT Sum 3.1e-16 $ node order reversed, upper case
Cw2 sum p1 c=1.5f
Cw3 p1 out 2p
Cw4 sum vss 12f
cw5 p1 sum 0.0004p m=2
Cw6 out sum 150a ; attofarads
Cw7 out vss 0.3e-12
.ends core
