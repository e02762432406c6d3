v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def=".include benches/adc.spice"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=on dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=onb dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=sample dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {in} -55 -27 0 0 0.2 0.2 {}
T {on} -55 13 0 0 0.2 0.2 {}
T {onb} -55 33 0 0 0.2 0.2 {}
T {sample} 55 -7 0 1 0.2 0.2 {}
T {vdd} 5 -55 0 0 0.2 0.2 {}
T {vss} 5 43 0 0 0.2 0.2 {}
T {@symname} -30 -45 0 0 0.25 0.25 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
