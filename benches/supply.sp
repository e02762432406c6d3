wolframcup supply current, power-down then integrating
.include circuits/core.spice
.include circuits/ota.spice
.include circuits/bias.spice
.include circuits/lshift.spice
.include circuits/follower.spice
.include circuits/channel.spice
.include benches/fixture.inc

* asleep to 20 us, awake with the reset closed to 25 us, then integrating low range
.param tr=1n
vrst rst_src 0 pwl(0 {vddl} 25u {vddl} {25u+tr} 0)
vs3 s3_src 0 pwl(0 0 25.1u 0 {25.1u+tr} {vddl})
vhi hi_src 0 0
vs2 s2_src 0 {vddl}
vpd pd_src 0 pwl(0 {vddl} 20u {vddl} {20u+tr} 0)
vadcon adc_on 0 {vdd}
vadconb adc_onb 0 0
idet vref iin 0

.save i(vdd) i(vddl)
.tran 10n 40u 0 100n
.control
run
let i_supply = -i(vdd) - i(vddl)
set wr_singlescale
set wr_vecnames
wrdata supply.txt i_supply
.endc
.end
