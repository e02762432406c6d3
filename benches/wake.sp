wolframcup wake from power-down in both ranges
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

.include benches/sequencer.inc
.include benches/clock.inc

* low range: en and gate rise together, gate falls, the reset closes again and en falls
* range_hi rises in SLEEP
* high range: en and gate rise together, gate falls and the reset stays closed to the end
* Both en edges cross 1.2 ns after a clock edge, the phase that opens the reset last.
* Each reset level is vout over the last t_level before t_off_low and t_stop.
.param tr=1n t_level=0.5u
.param t_en_low=3.0507u t_gate_low=5.5u t_off_low=9u
.param t_range=10u
.param t_en_high=12.0507u t_gate_high=14.5u t_stop=18u
.csparam t_en_low={t_en_low}
.csparam t_off_low={t_off_low}
.csparam t_en_high={t_en_high}
.csparam t_stop={t_stop}
.csparam t_level={t_level}

vrstn rst_n 0 pwl(0 0 300n 0 {300n+tr} {vddl})
ven en 0 pwl(0 0 {t_en_low} 0 {t_en_low+tr} {vddl} {t_off_low} {vddl} {t_off_low+tr} 0
+ {t_en_high} 0 {t_en_high+tr} {vddl})
vgate gate 0 pwl(0 0 {t_en_low} 0 {t_en_low+tr} {vddl} {t_gate_low} {vddl} {t_gate_low+tr} 0
+ {t_en_high} 0 {t_en_high+tr} {vddl} {t_gate_high} {vddl} {t_gate_high+tr} 0)
vrange range_hi 0 pwl(0 0 {t_range} 0 {t_range+tr} {vddl})
idet vref iin 0

.save v(vout) v(en) v(rst) v(hi)
.tran 1n {t_stop} 0 10n
.control
run
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(vout) v(en) v(rst) v(hi)
print t_en_low t_off_low t_en_high t_stop t_level > wake_times.txt
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rpartition(')'); parent = stat(os.getppid()); spice = parent if parent[0].endswith('(ngspice') else stat(int(parent[2].split()[1])); assert spice[0].endswith('(ngspice'), spice[0]; print('cpu time of this run: %.2f s' % (sum(map(int, spice[2].split()[11:15])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
