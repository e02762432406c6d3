.subckt follower in out ib pd pdb vdd vss

* reference, self-biased cascode
xdio mref ibh vdd vdd sg13_hv_pmos w=32u l=2u ng=1      ; 10 uA near 0.15 V overdrive for headroom, one finger within reach of the well ties
xcref ibh ib mref vdd sg13_hv_pmos w=32u l=1u ng=1      ; shorter than xdio to leave it more drain voltage
xrref ibh ib vss rppd w=1u l=77u b=0                    ; 20 kOhm, 0.2 V across at 10 uA

* current source
xsrc1 mid ibh vdd vdd sg13_hv_pmos w=32u l=2u ng=1      ; eight units of xdio, 80 uA
xsrc2 mid ibh vdd vdd sg13_hv_pmos w=32u l=2u ng=1
xsrc3 mid ibh vdd vdd sg13_hv_pmos w=32u l=2u ng=1
xsrc4 mid ibh vdd vdd sg13_hv_pmos w=32u l=2u ng=1
xsrc5 mid ibh vdd vdd sg13_hv_pmos w=32u l=2u ng=1
xsrc6 mid ibh vdd vdd sg13_hv_pmos w=32u l=2u ng=1
xsrc7 mid ibh vdd vdd sg13_hv_pmos w=32u l=2u ng=1
xsrc8 mid ibh vdd vdd sg13_hv_pmos w=32u l=2u ng=1
xcas out cg mid vdd sg13_hv_pmos w=64u l=0.5u ng=2      ; small, to couple little of the sampling step, two fingers as tall as the row

* cascode gate filter
* the sampling step at out couples into the cascode gate, so that gate sits behind its own
* RC and not on ibh, where 0.1 mV moves out by 0.1 mV
xrf ib cg vss rppd w=1u l=77u b=0                       ; same strip as xrref, 20 kOhm
xcf vdd cg cap_cmim w=36u l=36u                          ; 2 pF, 40 ns with xrf

* follower in its own n-well
xfol vss in out out sg13_hv_pmos w=200u l=1u ng=8       ; gm near 1 mS, V_SG 0.87 V at slow, 25 um fingers within reach of the ties

* power-down
xpd ibh pdb vdd vdd sg13_hv_pmos w=1u l=0.5u             ; only pulls ibh to vdd
.ends follower
