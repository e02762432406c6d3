* the follower on its own bias, its input driven over the integrating range
vdd vdd 0 {vdd}
vref ref 0 1.5
vpd pd 0 0
vpdb pdb 0 {vdd}
xbias ib_ota ib_fol pd pdb vdd 0 bias
xota ref ref ota_out ib_ota pd pdb vdd 0 ota
xfol in vout ib_fol pd pdb vdd 0 follower

vin in 0 1.5

.control
option reltol=1e-7 vntol=1e-9 abstol=1e-15
dc vin 0.45 1.55 1m
set wr_singlescale
set wr_vecnames
wrdata follower.txt v(vout)
.endc
