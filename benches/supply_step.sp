wolframcup read move for a 50 mV step of vdd in a window, low range
.include circuits/core.spice
.include circuits/ota_core.spice
.include circuits/gain_boost.spice
.include circuits/ota.spice
.include circuits/bias.spice
.include circuits/lshift.spice
.include circuits/follower.spice
.include circuits/channel.spice
.include benches/adc.spice

* windows
* Three windows with zero input, each opened at t_open and read from t_lead later for
* t_window. The first has a steady supply and is followed by a calibration current
* that measures the low-range capacitance. In the second vdd steps up by dv, in the
* third down by dv, both starting t_edge_at into the window with a 1 us edge. vdd
* returns to its nominal level while the reset is closed before the third window.
.param tr=1n t_lead=1.5u t_window=12u t_edge_at=4u t_edge=1u dv=50m
.param t_open_flat=8u t_cal=22u t_cal_end=42u i_cal=10n
.param t_open_up=46u t_open_down=64u
.param t_up={t_open_up+t_lead+t_edge_at} t_down={t_open_down+t_lead+t_edge_at}
.param t_back={t_open_down-3u}
.param t_end={t_open_down+t_lead+t_window+0.5u}
.csparam t_first_flat={t_open_flat+t_lead}
.csparam t_last_flat={t_open_flat+t_lead+t_window}
.csparam t_first_up={t_open_up+t_lead}
.csparam t_last_up={t_open_up+t_lead+t_window}
.csparam t_first_down={t_open_down+t_lead}
.csparam t_last_down={t_open_down+t_lead+t_window}
.csparam t_cal={t_cal}
.csparam t_cal_end={t_cal_end}
.csparam i_cal={i_cal}

* supplies and reference, vdd with its two steps
vdd vdd 0 dc {vdd} pwl(0 0 0.2u 0 0.7u {vdd}
+ {t_up} {vdd} {t_up+t_edge} {vdd+dv} {t_back} {vdd+dv} {t_back+t_edge} {vdd}
+ {t_down} {vdd} {t_down+t_edge} {vdd-dv})
vddl vddl 0 dc {vddl} pwl(0 0 0.2u {vddl})
vref0 vref_src 0 dc 1.5 pwl(0 0 0.2u 0 0.7u 1.5)
rref vref_src vref 100

* detector, returned to the reference
cdet iin vref 10p
rdet iin vref 100g

* controls: s3 opens before each reset closes, and closes after it opens
vrst rst_src 0 pwl(0 {vddl} {t_open_flat} {vddl} {t_open_flat+tr} 0
+ {t_cal_end+1.1u} 0 {t_cal_end+1.1u+tr} {vddl} {t_open_up} {vddl} {t_open_up+tr} 0
+ {t_open_down-3.9u} 0 {t_open_down-3.9u+tr} {vddl} {t_open_down} {vddl} {t_open_down+tr} 0)
vs3 s3_src 0 pwl(0 0 {t_open_flat+0.1u} 0 {t_open_flat+0.1u+tr} {vddl}
+ {t_cal_end+1u} {vddl} {t_cal_end+1u+tr} 0 {t_open_up+0.1u} 0 {t_open_up+0.1u+tr} {vddl}
+ {t_open_down-4u} {vddl} {t_open_down-4u+tr} 0 {t_open_down+0.1u} 0 {t_open_down+0.1u+tr} {vddl})
vhi hi_src 0 0
vs2 s2_src 0 {vddl}
vpd pd_src 0 0
rrst rst_src rst 100
rs3 s3_src s3 100
rhi hi_src hi 100
rs2 s2_src s2 100
rpd pd_src pd 100

idet vref iin pwl(0 0 {t_cal} 0 {t_cal+tr} {i_cal} {t_cal_end} {i_cal} {t_cal_end+tr} 0)

xdut iin vout vref rst s3 hi s2 pd vdd 0 vddl channel

* adc sampling load, its switch held on
vadcon adc_on 0 {vdd}
vadconb adc_onb 0 0
xadc vout adc_on adc_onb vadc vdd 0 adc_load

.save v(vout) v(xdut.out) v(vdd)
* a read move of tens of microvolts needs tighter tolerances than the configuration's,
* and reltol=1e-6 gave the same moves within 0.1% at tt
.options reltol=1e-5 abstol=1e-15
.tran 10n {t_end} 0 50n
.control
run
set wr_singlescale
set wr_vecnames
wrdata supply_step.txt v(vout) v(xdut.out) v(vdd)
print t_first_flat t_last_flat t_first_up t_last_up t_first_down t_last_down > supply_step_times.txt
print t_cal t_cal_end i_cal >> supply_step_times.txt
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rpartition(')'); parent = stat(os.getppid()); spice = parent if parent[0].endswith('(ngspice') else stat(int(parent[2].split()[1])); assert spice[0].endswith('(ngspice'), spice[0]; print('cpu time of this run: %.2f s' % (sum(map(int, spice[2].split()[11:15])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
