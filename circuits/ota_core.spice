.subckt ota_core inp inn out ib pd pdb vdd vss fm fo vgm vgo yn

* reference diode and tail
* 1 uA/sq keeps the mirrors in strong inversion
xref ib ib vdd vdd sg13_hv_pmos w=10u l=2u
* 80 uA, set by the reset-loop phase margin at the fast corner, 0.7 V of headroom at slow
* four fingers of 20 um keep every point within reach of a well tie
xtail tail ib vdd vdd sg13_hv_pmos w=80u l=2u ng=4

* input pair
* own n-well tied to the common source
* weak inversion, 500 um2 a side for flicker, wider only loads the fold nodes
* each side is two units of 8 fingers of 31.25 um in A B B A, short enough for the well ties (LU.a)
* a dummy finger at each end of the row has every terminal on tail, so LVS drops it
xin1a fo inn tail tail sg13_hv_pmos w=250u l=1u ng=8
xin1b fo inn tail tail sg13_hv_pmos w=250u l=1u ng=8
xin2a fm inp tail tail sg13_hv_pmos w=250u l=1u ng=8
xin2b fm inp tail tail sg13_hv_pmos w=250u l=1u ng=8

* folding sinks
* 65 uA each at tt, long for flicker and output resistance, vdsat 0.17 V at tt and 0.20 V at fast
* each sink is four units of 2 fingers of 31.25 um, interdigitated A B B A A B B A
xsink1a fm nb vss vss sg13_hv_nmos w=62.5u l=4u ng=2
xsink1b fm nb vss vss sg13_hv_nmos w=62.5u l=4u ng=2
xsink1c fm nb vss vss sg13_hv_nmos w=62.5u l=4u ng=2
xsink1d fm nb vss vss sg13_hv_nmos w=62.5u l=4u ng=2
xsink2a fo nb vss vss sg13_hv_nmos w=62.5u l=4u ng=2
xsink2b fo nb vss vss sg13_hv_nmos w=62.5u l=4u ng=2
xsink2c fo nb vss vss sg13_hv_nmos w=62.5u l=4u ng=2
xsink2d fo nb vss vss sg13_hv_nmos w=62.5u l=4u ng=2

* nmos cascodes, 24 uA near weak inversion for the lowest vdsat
* two fingers of 25 um, the fewest that keep the substrate ties within reach (LU.b)
xcasn1 a vgm fm vss sg13_hv_nmos w=50u l=1u ng=2
xcasn2 out vgo fo vss sg13_hv_nmos w=50u l=1u ng=2

* pmos cascode mirror, strong inversion for low noise, plenty of room below vdd
xcasp1 a vcp b vdd sg13_hv_pmos w=20u l=2u
xcasp2 out vcp c vdd sg13_hv_pmos w=20u l=2u
xtop1 b a vdd vdd sg13_hv_pmos w=13u l=2u
xtop2 c a vdd vdd sg13_hv_pmos w=13u l=2u

* sink bias, cascoded so the reference sees the fold-node v_ds
xbn1 nb ib vdd vdd sg13_hv_pmos w=10u l=2u
xbn2 nb vcn xb vss sg13_hv_nmos w=25u l=1u  ; one finger, 25 um is within reach of the substrate ties
xbn3 xb nb vss vss sg13_hv_nmos w=40u l=4u ng=2

* fold level
* xcn3 runs in triode under a cascode replica, so yn follows the sink vdsat over corner.
* its width sets the margin, 2.6u leaves 5 mV above the sink vdsat at slow and 15 mV at fast.
xcn1 vcn ib vdd vdd sg13_hv_pmos w=5u l=2u
xcn2 vcn vcn yn vss sg13_hv_nmos w=12.5u l=1u
xcn3 yn vcn vss vss sg13_hv_nmos w=2.6u l=2u

* pmos cascode bias, same scheme, 0.45 V across xtop at slow and 0.77 V at fast
xcp1 zp nb vss vss sg13_hv_nmos w=20u l=4u
xcp2 vcp vcn zp vss sg13_hv_nmos w=12.5u l=1u
xcp3 yp vcp vdd vdd sg13_hv_pmos w=1u l=4u
xcp4 vcp vcp yp vdd sg13_hv_pmos w=5u l=2u

* power-down
xpd1 ib pdb vdd vdd sg13_hv_pmos w=1u l=0.4u
xpd2 a pdb vdd vdd sg13_hv_pmos w=1u l=0.4u
xpd3 vcp pdb vdd vdd sg13_hv_pmos w=1u l=0.4u
xpd4 nb pd vss vss sg13_hv_nmos w=1u l=0.45u
xpd5 vcn pd vss vss sg13_hv_nmos w=1u l=0.45u

* output clamp to vref while powered down
xclamp out pd inp vss sg13_hv_nmos w=1u l=0.45u
.ends ota_core
