wolframcup full-scale high-range read followed by the shortest reset
.include circuits/core.spice
.include circuits/ota.spice
.include circuits/bias.spice
.include circuits/lshift.spice
.include circuits/follower.spice
.include circuits/channel.spice
.include benches/fixture.inc

* high range, reset open at 8 us, 1 uA from 9 us to 17 us (8 pC)
* s3 opens at 17.5 us, the reset is closed from 17.6 us for 16 clocks, then opens again
.param tr=1n
vrst rst_src 0 pwl(0 {vddl} 8u {vddl} {8u+tr} 0 17.6u 0 {17.6u+tr} {vddl} 19.2u {vddl} {19.2u+tr} 0)
vs3 s3_src 0 pwl(0 0 8.1u 0 {8.1u+tr} {vddl} 17.5u {vddl} {17.5u+tr} 0 19.3u 0 {19.3u+tr} {vddl})
vhi hi_src 0 {vddl}
vs2 s2_src 0 0
vpd pd_src 0 0
vadcon adc_on 0 {vdd}
vadconb adc_onb 0 0
idet vref iin pwl(0 0 9u 0 {9u+tr} 1u 17u 1u {17u+tr} 0)

.save v(vout) v(xdut.out)
* picoampere currents at the summing node need abstol far below its 1 pA default
.options reltol=1e-5 abstol=1e-15
.tran 2n 20u 0 20n
.control
run
set wr_singlescale
set wr_vecnames
wrdata regate.txt v(vout) v(xdut.out)
.endc
.end
