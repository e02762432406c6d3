wolframcup input leakage, reset open, low range then high range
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
* Each range opens its reset at 8 us into its half, takes a calibration current from
* 11 us to 61 us and then integrates zero input from 0.2 ms to the end of the half.
.param tr=1n t_half=2.1m
.param t_open=8u t_cal=11u t_cal_end=61u t_leak=0.2m
.param i_cal_low=1n i_cal_high=8n
.csparam t_half={t_half}
.csparam t_cal={t_cal}
.csparam t_cal_end={t_cal_end}
.csparam t_leak={t_leak}
.csparam i_cal_low={i_cal_low}
.csparam i_cal_high={i_cal_high}

* low range, then at t_half: s3 opens, reset closes, s2 opens, high range closes
vrst rst_src 0 pwl(0 {vddl} {t_open} {vddl} {t_open+tr} 0
+ {t_half+0.1u} 0 {t_half+0.1u+tr} {vddl} {t_half+t_open} {vddl} {t_half+t_open+tr} 0)
vs3 s3_src 0 pwl(0 0 {t_open+0.1u} 0 {t_open+0.1u+tr} {vddl}
+ {t_half} {vddl} {t_half+tr} 0 {t_half+t_open+0.1u} 0 {t_half+t_open+0.1u+tr} {vddl})
vs2 s2_src 0 pwl(0 {vddl} {t_half+0.2u} {vddl} {t_half+0.2u+tr} 0)
vhi hi_src 0 pwl(0 0 {t_half+0.3u} 0 {t_half+0.3u+tr} {vddl})
vpd pd_src 0 0
vadcon adc_on 0 {vdd}
vadconb adc_onb 0 0
idet vref iin pwl(0 0 {t_cal} 0 {t_cal+tr} {i_cal_low} {t_cal_end} {i_cal_low} {t_cal_end+tr} 0
+ {t_half+t_cal} 0 {t_half+t_cal+tr} {i_cal_high} {t_half+t_cal_end} {i_cal_high} {t_half+t_cal_end+tr} 0)

.save v(vout)
* picoampere currents at the summing node need abstol far below its 1 pA default
.options reltol=1e-6 abstol=1e-15
.tran 10n {2*t_half} 0 2u
.control
run
set wr_singlescale
set wr_vecnames
wrdata leakage.txt v(vout)
print t_half t_cal t_cal_end t_leak i_cal_low i_cal_high > leakage_times.txt
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rpartition(')'); parent = stat(os.getppid()); spice = parent if parent[0].endswith('(ngspice') else stat(int(parent[2].split()[1])); assert spice[0].endswith('(ngspice'), spice[0]; print('cpu time of this run: %.2f s' % (sum(map(int, spice[2].split()[11:15])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
