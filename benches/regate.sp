wolframcup full-scale high-range read followed by the shortest reset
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
* High range. The reset opens at t_open and 1 uA flows from t_in to t_in_end (8 pC).
* s3 opens at t_s3, the reset closes 0.1 us later for t_reset (16 clocks), then opens again.
.param tr=1n t_open=8u t_in=9u t_in_end=17u t_s3=17.5u t_reset=1.6u
.param t_again={t_s3+0.1u+t_reset}
.csparam t_in={t_in}
.csparam t_s3={t_s3}
.csparam t_again={t_again}

vrst rst_src 0 pwl(0 {vddl} {t_open} {vddl} {t_open+tr} 0 {t_s3+0.1u} 0 {t_s3+0.1u+tr} {vddl} {t_again} {vddl} {t_again+tr} 0)
vs3 s3_src 0 pwl(0 0 {t_open+0.1u} 0 {t_open+0.1u+tr} {vddl} {t_s3} {vddl} {t_s3+tr} 0 {t_again+0.1u} 0 {t_again+0.1u+tr} {vddl})
vhi hi_src 0 {vddl}
vs2 s2_src 0 0
vpd pd_src 0 0
vadcon adc_on 0 {vdd}
vadconb adc_onb 0 0
idet vref iin pwl(0 0 {t_in} 0 {t_in+tr} 1u {t_in_end} 1u {t_in_end+tr} 0)

.save v(vout) v(xdut.out)
* picoampere currents at the summing node need abstol far below its 1 pA default
.options reltol=1e-5 abstol=1e-15
.tran 2n {t_again+0.8u} 0 20n
.control
run
set wr_singlescale
set wr_vecnames
wrdata regate.txt v(vout) v(xdut.out)
print t_in t_s3 t_again > regate_times.txt
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rpartition(')'); parent = stat(os.getppid()); spice = parent if parent[0].endswith('(ngspice') else stat(int(parent[2].split()[1])); assert spice[0].endswith('(ngspice'), spice[0]; print('cpu time of this run: %.2f s' % (sum(map(int, spice[2].split()[11:15])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
