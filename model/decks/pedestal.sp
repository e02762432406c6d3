* the range is taken at t_range with the reset closed, the reset opens at t_open and s3 closes one clock later
.param tr=1n t_range=2u t_open=8u t_end=12u
.csparam t_open={t_open}
.csparam t_end={t_end}
vrst rst_src 0 pwl(0 {vddl} {t_open} {vddl} {t_open+tr} 0)
vs3 s3_src 0 pwl(0 0 {t_open+0.1u} 0 {t_open+0.1u+tr} {vddl})
vs2 s2_src 0 pwl(0 {vddl} {t_range} {vddl} {t_range+tr} {(1-high)*vddl})
vhi hi_src 0 pwl(0 0 {t_range+0.1u} 0 {t_range+0.1u+tr} {high*vddl})
vpd pd_src 0 0
vadcon adc_on 0 {vdd}
vadconb adc_onb 0 0
idet vref iin 0

.save v(vout)
* abstol is 0.1 pA, because with 1 fA the high range at fast stalled as the reset opened, and a run
* with 1 fA and a 100 ns step limit gave the same step within 0.01%
.options reltol=1e-5 abstol=1e-13
.tran 2n {t_end}
.control
run
set wr_singlescale
set wr_vecnames
wrdata pedestal.txt v(vout)
print t_open t_end > pedestal_times.txt
.endc
