wolframcup reset pedestal, low range
.include circuits/core.spice
.include circuits/ota_core.spice
.include circuits/gain_boost.spice
.include circuits/ota.spice
.include circuits/bias.spice
.include circuits/lshift.spice
.include circuits/follower.spice
.include circuits/channel.spice
.include benches/adc.spice
.include benches/fixture.inc

* windows
* The reset opens at t_open and s3 closes one clock later. The calibration current
* from t_cal to t_cal_end measures the low-range capacitance.
.param tr=1n t_open=8u t_cal=11u t_cal_end=31u i_cal=1n
.csparam t_open={t_open}
.csparam t_cal={t_cal}
.csparam t_cal_end={t_cal_end}
.csparam i_cal={i_cal}

vrst rst_src 0 pwl(0 {vddl} {t_open} {vddl} {t_open+tr} 0)
vs3 s3_src 0 pwl(0 0 {t_open+0.1u} 0 {t_open+0.1u+tr} {vddl})
vhi hi_src 0 0
vs2 s2_src 0 {vddl}
vpd pd_src 0 0
vadcon adc_on 0 {vdd}
vadconb adc_onb 0 0
idet vref iin pwl(0 0 {t_cal} 0 {t_cal+tr} {i_cal} {t_cal_end} {i_cal} {t_cal_end+tr} 0)

.save v(vout)
* picoampere currents at the summing node need abstol far below its 1 pA default
.options reltol=1e-5 abstol=1e-15
.tran 2n {t_cal_end+4u} 0 50n
.control
run
set wr_singlescale
set wr_vecnames
wrdata pedestal.txt v(vout)
print t_open t_cal t_cal_end i_cal > pedestal_times.txt
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rpartition(')'); parent = stat(os.getppid()); spice = parent if parent[0].endswith('(ngspice') else stat(int(parent[2].split()[1])); assert spice[0].endswith('(ngspice'), spice[0]; print('cpu time of this run: %.2f s' % (sum(map(int, spice[2].split()[11:15])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
