v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def=".include circuits/channel.spice"
}
V {}
S {}
E {}
L 4 -120 -160 120 -160 {}
L 4 120 -160 120 160 {}
L 4 120 160 -120 160 {}
L 4 -120 160 -120 -160 {}
L 4 -140 -120 -120 -120 {}
L 4 120 0 140 0 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 -140 100 -120 100 {}
L 4 -140 140 -120 140 {}
L 4 -40 -180 -40 -160 {}
L 4 0 160 0 180 {}
L 4 40 -180 40 -160 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=iin dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=vout dir=out}
B 5 -142.5 -82.5 -137.5 -77.5 {name=vref dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=rst dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=s3 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=hi dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=s2 dir=in}
B 5 -142.5 137.5 -137.5 142.5 {name=pd dir=in}
B 5 -42.5 -182.5 -37.5 -177.5 {name=vdd dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
B 5 37.5 -182.5 42.5 -177.5 {name=vddl dir=inout}
T {iin} -115 -127 0 0 0.2 0.2 {}
T {vref} -115 -87 0 0 0.2 0.2 {}
T {rst} -115 -27 0 0 0.2 0.2 {}
T {s3} -115 13 0 0 0.2 0.2 {}
T {hi} -115 53 0 0 0.2 0.2 {}
T {s2} -115 93 0 0 0.2 0.2 {}
T {pd} -115 133 0 0 0.2 0.2 {}
T {vout} 115 -7 0 1 0.2 0.2 {}
T {vdd} -45 -155 0 0 0.2 0.2 {}
T {vddl} 35 -155 0 0 0.2 0.2 {}
T {vss} -5 143 0 0 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 125 -180 0 0 0.2 0.2 {}
