* sum is held at the reference by the bench and out is driven, so the current into sum gives
* the leakage with out still and the feedback capacitance with out ramping
vdd vdd 0 pwl(0 0 1u {vdd})
vref vref 0 pwl(0 0 1u 1.5)
.param tr=10n
.param t_open=3u t_leak=50u t_ramp=100u t_ramp_end=120u t_sum=140u t_sum_end=160u
.param t_change=200u t_high=203u t_leak_high=250u t_ramp_high=300u t_ramp_high_end=320u t_end=325u
.param ramp=0.1 sum_ramp=0.02
.csparam t_open={t_open}
.csparam t_leak={t_leak}
.csparam t_ramp={t_ramp}
.csparam t_ramp_end={t_ramp_end}
.csparam t_sum={t_sum}
.csparam t_sum_end={t_sum_end}
.csparam t_high={t_high}
.csparam t_leak_high={t_leak_high}
.csparam t_ramp_high={t_ramp_high}
.csparam t_ramp_high_end={t_ramp_high_end}
.csparam ramp={ramp}
.csparam sum_ramp={sum_ramp}

* sum steps down by sum_ramp and back, with out still, for the capacitance at sum
vsum sum 0 pwl(0 0 1u 1.5 {t_sum} 1.5 {t_sum_end} {1.5-sum_ramp} {t_sum_end+10u} 1.5)

* out ramps down by ramp in each range and returns before the range changes
vout out 0 pwl(0 0 1u 1.5 {t_ramp} 1.5 {t_ramp_end} {1.5-ramp} {t_ramp_end+5u} 1.5
+ {t_ramp_high} 1.5 {t_ramp_high_end} {1.5-ramp} {t_end} {1.5-ramp})

* low range, then the reset closes, s2 opens, hi closes and the reset opens again
vrst rst 0 pwl(0 0 1u {vdd} {t_open} {vdd} {t_open+tr} 0 {t_change} 0 {t_change+tr} {vdd} {t_high} {vdd} {t_high+tr} 0)
vrstb rstb 0 pwl(0 0 {t_open} 0 {t_open+tr} {vdd} {t_change} {vdd} {t_change+tr} 0 {t_high} 0 {t_high+tr} {vdd})
vs3 s3 0 pwl(0 0 {t_open+0.5u} 0 {t_open+0.5u+tr} {vdd} {t_change-0.5u} {vdd} {t_change-0.5u+tr} 0
+ {t_high+0.5u} 0 {t_high+0.5u+tr} {vdd})
vs2 s2 0 pwl(0 0 1u {vdd} {t_change+0.5u} {vdd} {t_change+0.5u+tr} 0)
vhi hi 0 pwl(0 0 {t_change+1u} 0 {t_change+1u+tr} {vdd})
vhib hib 0 pwl(0 0 1u {vdd} {t_change+1u} {vdd} {t_change+1u+tr} 0)

xcore sum out vref rst rstb s3 hi hib s2 vdd 0 core

* femtoampere leakage needs abstol far below its default, and gmin below the 1 pS that
* would pass 1.5 pA at 1.5 V
.options reltol=1e-6 abstol=1e-16 gmin=1e-18 method=gear
.save i(vsum)
.tran 10n {t_end}
.control
run
set wr_singlescale
set wr_vecnames
* positive for current that the core drives into sum, as input current is
let i_sum = i(vsum)
wrdata core.txt i_sum
print t_open t_leak t_ramp t_ramp_end t_sum t_sum_end t_high t_leak_high t_ramp_high t_ramp_high_end ramp sum_ramp > core_times.txt
.endc
