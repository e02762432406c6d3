wolframcup window train, six windows at the shortest spacing, the range alternating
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

* windows
* gate rises with en, falls t_fall into each window and is raised again 0.5 us later, so that
* it is pending and every reset lasts its minimum. The sequencer then opens window k at
* t_open + (k-1) t_period. range_hi moves in the middle of each window, so every reset
* changes the range. The beam runs for t_beam_len from t_beam into each window, after sample
* falls and before gate does, i_low in the low range and i_high in the high range, about 0.46 V
* either way.
.param tr=1n t_open=3.45u t_period=4.7u t_fall=2.012u t_beam=0.6u t_beam_len=1.3u
.param i_low=350n i_high=2.8u
.csparam t_open={t_open}
.csparam t_period={t_period}
.csparam t_beam={t_beam}
.csparam t_beam_len={t_beam_len}

vrstn rst_n 0 pwl(0 0 300n 0 {300n+tr} {vddl})
ven en 0 pwl(0 0 2u 0 {2u+tr} {vddl})
vgate gate_en 0 pwl(0 0 2.0123u 0 {2.0123u+tr} {vddl})
vgap gate gate_en pulse(0 {-vddl} {t_open+t_fall} {tr} {tr} {0.5u-tr} {t_period})
vrange range_hi 0 pulse(0 {vddl} {t_open+t_fall/2} {tr} {tr} {t_period-tr} {2*t_period})
ilow vref iin pulse(0 {i_low} {t_open+t_beam} {tr} {tr} {t_beam_len-tr} {2*t_period})
ihigh vref iin pulse(0 {i_high} {t_open+t_period+t_beam} {tr} {tr} {t_beam_len-tr} {2*t_period})

* the adc holds a read 1 V below the reset level
vprevious previous 0 1.3
sprevious previous vadc previous_on 0 previous_switch
vprevious_on previous_on 0 pwl(0 1 3u 1 3.001u 0)
.model previous_switch sw vt=0.5 ron=1k roff=1e15

.save v(vadc) v(vout) v(sample) v(hold)
.options reltol=1e-5 abstol=1e-13
.tran 1n {t_open+5*t_period+t_fall+0.9u} 0 100n
.control
run
set wr_singlescale
set wr_vecnames
wrdata train.txt v(vadc) v(vout) v(sample) v(hold)
print t_open t_period t_beam t_beam_len > train_times.txt
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rpartition(')'); parent = stat(os.getppid()); spice = parent if parent[0].endswith('(ngspice') else stat(int(parent[2].split()[1])); assert spice[0].endswith('(ngspice'), spice[0]; print('cpu time of this run: %.2f s' % (sum(map(int, spice[2].split()[11:15])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
