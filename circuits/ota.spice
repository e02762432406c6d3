.subckt ota inp inn out ib pd pdb vdd vss
xcore inp inn out ib pd pdb vdd vss fm fo vgm vgo yn ota_core

* gain boost
* a plain cascode gave 59 dB at out = 0.35 V, so each fold node is regulated to yn.
* the mirror side matches the output side, so both sinks see the same v_ds and the offset stays under 20 uV
xboostout fo yn vgo ib pd vdd vss gain_boost
xboostmirror fm yn vgm ib pd vdd vss gain_boost
.ends ota

* the loop deck's estimate of the routes between the two leaves, where it breaks the boost loops
* the drawn macro holds each route at or below it
.subckt ota_wires fm fo vgm vgo yn vss
xwfm fm vss cparasitic c=25f
xwfo fo vss cparasitic c=25f
xwvgm vgm vss cparasitic c=25f
xwvgo vgo vss cparasitic c=25f
xwyn yn vss cparasitic c=25f
.ends ota_wires
