wolframcup integral nonlinearity, low range
.include circuits/core.spice
.include circuits/ota.spice
.include circuits/bias.spice
.include circuits/lshift.spice
.include circuits/follower.spice
.include circuits/channel.spice
.include benches/fixture.inc

* 10 nA for 100 us from 10 us, reset open at 8 us
.param tr=1n
vrst rst_src 0 pwl(0 {vddl} 8u {vddl} {8u+tr} 0)
vs3 s3_src 0 pwl(0 0 8.1u 0 {8.1u+tr} {vddl})
vhi hi_src 0 0
vs2 s2_src 0 {vddl}
vpd pd_src 0 0
vadcon adc_on 0 {vdd}
vadconb adc_onb 0 0
idet vref iin pwl(0 0 10u 0 {10u+tr} 10n 110u 10n {110u+tr} 0)

.save v(vout) v(xdut.out)
* picoampere currents at the summing node need abstol far below its 1 pA default
.options reltol=1e-5 abstol=1e-15
.tran 10n 115u 0 50n
.control
run
set wr_singlescale
set wr_vecnames
wrdata inl.txt v(vout) v(xdut.out)
.endc
.end
