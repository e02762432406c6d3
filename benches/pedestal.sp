wolframcup reset pedestal, low range
.include circuits/core.spice
.include circuits/ota.spice
.include circuits/bias.spice
.include circuits/lshift.spice
.include circuits/follower.spice
.include circuits/channel.spice
.include benches/fixture.inc

* reset opens at 8 us, s3 closes one clock later
* 1 nA from 11 us to 31 us calibrates the low-range capacitance
.param tr=1n
vrst rst_src 0 pwl(0 {vddl} 8u {vddl} {8u+tr} 0)
vs3 s3_src 0 pwl(0 0 8.1u 0 {8.1u+tr} {vddl})
vhi hi_src 0 0
vs2 s2_src 0 {vddl}
vpd pd_src 0 0
vadcon adc_on 0 {vdd}
vadconb adc_onb 0 0
idet vref iin pwl(0 0 11u 0 {11u+tr} 1n 31u 1n {31u+tr} 0)

.save v(vout)
* picoampere currents at the summing node need abstol far below its 1 pA default
.options reltol=1e-5 abstol=1e-15
.tran 2n 35u
.control
run
set wr_singlescale
set wr_vecnames
wrdata pedestal.txt v(vout)
.endc
.end
