wolframcup supply current, power-down then integrating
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
* Asleep to t_wake, awake with the reset closed to t_open, then integrating in the low range.
.param tr=1n t_wake=20u t_open=25u t_end=40u
.csparam t_wake={t_wake}
.csparam t_open={t_open}
.csparam t_end={t_end}

vrst rst_src 0 pwl(0 {vddl} {t_open} {vddl} {t_open+tr} 0)
vs3 s3_src 0 pwl(0 0 {t_open+0.1u} 0 {t_open+0.1u+tr} {vddl})
vhi hi_src 0 0
vs2 s2_src 0 {vddl}
vpd pd_src 0 pwl(0 {vddl} {t_wake} {vddl} {t_wake+tr} 0)
vadcon adc_on 0 {vdd}
vadconb adc_onb 0 0
idet vref iin 0

.save i(vdd) i(vddl)
.tran 10n {t_end} 0 100n
.control
run
let i_supply = -i(vdd) - i(vddl)
set wr_singlescale
set wr_vecnames
wrdata supply.txt i_supply
print t_wake t_open t_end > supply_times.txt
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rpartition(')'); parent = stat(os.getppid()); spice = parent if parent[0].endswith('(ngspice') else stat(int(parent[2].split()[1])); assert spice[0].endswith('(ngspice'), spice[0]; print('cpu time of this run: %.2f s' % (sum(map(int, spice[2].split()[11:15])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
