wolframcup range ratio, equal 125 mV swings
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
* Three charges of t_q each: 1 pC in the high range from t_high, 125 fC in the low range
* from t_low, and 1% more from t_raised. The reset opens 1 us before each charge and
* closes 2 us after it, and the range changes to low 1 us after the first closing.
.param tr=1n t_high=9u t_low=26u t_raised=42u t_q=10u
.param i_high=100n i_low=12.5n i_raised={1.01*i_low}
.csparam t_high={t_high}
.csparam t_low={t_low}
.csparam t_raised={t_raised}
.csparam t_q={t_q}
.csparam q_high={i_high*t_q}
.csparam q_low={i_low*t_q}

vrst rst_src 0 pwl(0 {vddl} {t_high-1u} {vddl} {t_high-1u+tr} 0
+ {t_high+t_q+2u} 0 {t_high+t_q+2u+tr} {vddl} {t_low-1u} {vddl} {t_low-1u+tr} 0
+ {t_low+t_q+2u} 0 {t_low+t_q+2u+tr} {vddl} {t_raised-1u} {vddl} {t_raised-1u+tr} 0)
vs3 s3_src 0 pwl(0 0 {t_high-0.9u} 0 {t_high-0.9u+tr} {vddl}
+ {t_high+t_q+1.9u} {vddl} {t_high+t_q+1.9u+tr} 0 {t_low-0.9u} 0 {t_low-0.9u+tr} {vddl}
+ {t_low+t_q+1.9u} {vddl} {t_low+t_q+1.9u+tr} 0 {t_raised-0.9u} 0 {t_raised-0.9u+tr} {vddl})
vhi hi_src 0 pwl(0 {vddl} {t_high+t_q+3u} {vddl} {t_high+t_q+3u+tr} 0)
vs2 s2_src 0 pwl(0 0 {t_high+t_q+3.1u} 0 {t_high+t_q+3.1u+tr} {vddl})
vpd pd_src 0 0
vadcon adc_on 0 {vdd}
vadconb adc_onb 0 0
idet vref iin pwl(0 0 {t_high} 0 {t_high+tr} {i_high} {t_high+t_q} {i_high} {t_high+t_q+tr} 0
+ {t_low} 0 {t_low+tr} {i_low} {t_low+t_q} {i_low} {t_low+t_q+tr} 0
+ {t_raised} 0 {t_raised+tr} {i_raised} {t_raised+t_q} {i_raised} {t_raised+t_q+tr} 0)

.save v(vout)
.options reltol=1e-5
.tran 2n {t_raised+t_q+2u} 0 20n
.control
run
set wr_singlescale
set wr_vecnames
wrdata ratio.txt v(vout)
print t_high t_low t_raised t_q q_high q_low > ratio_times.txt
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rpartition(')'); parent = stat(os.getppid()); spice = parent if parent[0].endswith('(ngspice') else stat(int(parent[2].split()[1])); assert spice[0].endswith('(ngspice'), spice[0]; print('cpu time of this run: %.2f s' % (sum(map(int, spice[2].split()[11:15])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
