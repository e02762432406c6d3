* the follower into the bench's adc load, sampled at the reset level and 10 mV below
* the adc tracks for 0.3 us ending at t_first and again ending at t_second
.param tr=1n t_first=1u t_second=2.5u t_step=1.5u step=10m
.csparam t_first={t_first}
.csparam t_second={t_second}
vdd vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
xbias ib_ota ib_fol pd pdb vdd 0 bias
vota ib_ota 0 0
vin in 0 pwl(0 1.5 {t_step} 1.5 {t_step+tr} {1.5-step})
xfol in vout ib_fol pd pdb vdd 0 follower
vadcon adc_on 0 pwl(0 0 {t_first-0.3u} 0 {t_first-0.3u+tr} {vdd} {t_first} {vdd} {t_first+tr} 0
+ {t_second-0.3u} 0 {t_second-0.3u+tr} {vdd} {t_second} {vdd} {t_second+tr} 0)
vadconb adc_onb 0 pwl(0 {vdd} {t_first-0.3u} {vdd} {t_first-0.3u+tr} 0 {t_first} 0 {t_first+tr} {vdd}
+ {t_second-0.3u} {vdd} {t_second-0.3u+tr} 0 {t_second} 0 {t_second+tr} {vdd})
xadc vout adc_on adc_onb vadc vdd 0 adc_load

.save v(vout) v(vadc) v(adc_on)
.options reltol=1e-7 vntol=1e-10 abstol=1e-15
.tran 1n {t_second+0.2u} 0 5n
.control
run
set wr_singlescale
set wr_vecnames
wrdata adc.txt v(vout) v(vadc) v(adc_on)
.endc
