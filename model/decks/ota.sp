* the ota on its own bias, open loop, the follower as its load
vdd vdd 0 {vdd}
vref ref 0 1.5
vpd pd 0 0
vpdb pdb 0 {vdd}
xbias ib_ota ib_fol pd pdb vdd 0 bias
xota ref inn out ib_ota pd pdb vdd 0 ota
xfol out vout ib_fol pd pdb vdd 0 follower

* inn against the reference, as sum sits in the channel
vdiff inn ref 0

.control
option reltol=1e-7 vntol=1e-9 abstol=1e-15
let v_cross = 0

* zoom on the point where out passes the reference, since the gain is far above 80 dB
dc vdiff -20m 20m 10u
meas dc v_cross when v(out)=1.5 fall=1
let x_start = v_cross - 200u
let x_stop = v_cross + 200u
dc vdiff $&x_start $&x_stop 0.1u
meas dc v_cross when v(out)=1.5 fall=1
let x_start = v_cross - 2u
let x_stop = v_cross + 2u
dc vdiff $&x_start $&x_stop 2n
let i_ota = i(vdd)
set wr_singlescale
set wr_vecnames
wrdata ota.txt v(out) v(vout)
.endc
