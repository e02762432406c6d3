wolframcup integral nonlinearity, low range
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
* The reset opens at t_open, and 10 nA flows from t_in to t_in_end.
.param tr=1n t_open=8u t_in=10u t_in_end=110u
.csparam t_in={t_in}
.csparam t_in_end={t_in_end}

vrst rst_src 0 pwl(0 {vddl} {t_open} {vddl} {t_open+tr} 0)
vs3 s3_src 0 pwl(0 0 {t_open+0.1u} 0 {t_open+0.1u+tr} {vddl})
vhi hi_src 0 0
vs2 s2_src 0 {vddl}
vpd pd_src 0 0
vadcon adc_on 0 {vdd}
vadconb adc_onb 0 0
idet vref iin pwl(0 0 {t_in} 0 {t_in+tr} 10n {t_in_end} 10n {t_in_end+tr} 0)

.save v(vout) v(xdut.out) v(xdut.xcore.p1) v(vref)
* picoampere currents at the summing node need abstol far below its 1 pA default
.options reltol=1e-5 abstol=1e-15
.tran 10n {t_in_end+5u} 0 50n
.control
run
set wr_singlescale
set wr_vecnames
wrdata inl.txt v(vout) v(xdut.out) v(xdut.xcore.p1) v(vref)
print t_in t_in_end > inl_times.txt
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rpartition(')'); parent = stat(os.getppid()); spice = parent if parent[0].endswith('(ngspice') else stat(int(parent[2].split()[1])); assert spice[0].endswith('(ngspice'), spice[0]; print('cpu time of this run: %.2f s' % (sum(map(int, spice[2].split()[11:15])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
