wolframcup range ratio, equal 125 mV swings
.include circuits/core.spice
.include circuits/ota.spice
.include circuits/bias.spice
.include circuits/lshift.spice
.include circuits/follower.spice
.include circuits/channel.spice
.include benches/fixture.inc

* high range: reset open at 8 us, 100 nA from 9 us to 19 us (1 pC)
* reset closed at 21 us, range to low at 22 us, open again at 25 us
* low range: 12.5 nA from 26 us to 36 us (125 fC)
* reset closed at 38 us, open at 41 us, low range again with 1% more charge from 42 us to 52 us
.param tr=1n
vrst rst_src 0 pwl(0 {vddl} 8u {vddl} {8u+tr} 0 21u 0 {21u+tr} {vddl} 25u {vddl} {25u+tr} 0 38u 0 {38u+tr} {vddl} 41u {vddl} {41u+tr} 0)
vs3 s3_src 0 pwl(0 0 8.1u 0 {8.1u+tr} {vddl} 20.9u {vddl} {20.9u+tr} 0 25.1u 0 {25.1u+tr} {vddl} 37.9u {vddl} {37.9u+tr} 0 41.1u 0 {41.1u+tr} {vddl})
vhi hi_src 0 pwl(0 {vddl} 22u {vddl} {22u+tr} 0)
vs2 s2_src 0 pwl(0 0 22.1u 0 {22.1u+tr} {vddl})
vpd pd_src 0 0
vadcon adc_on 0 {vdd}
vadconb adc_onb 0 0
idet vref iin pwl(0 0 9u 0 {9u+tr} 100n 19u 100n {19u+tr} 0 26u 0 {26u+tr} 12.5n 36u 12.5n {36u+tr} 0 42u 0 {42u+tr} 12.625n 52u 12.625n {52u+tr} 0)

.save v(vout)
.options reltol=1e-5
.tran 2n 54u 0 20n
.control
run
set wr_singlescale
set wr_vecnames
wrdata ratio.txt v(vout)
.endc
.end
