wolframcup short window, 10 nA for 10 us starting at the latest time after gate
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

* control ports from bench sources, on the clock edges that the sequencer gives for
* gate rising 1.2 ns after a clock edge, its worst phase (benches/seq_bench.sv checks
* the latency): reset opens 3 clocks after gate, s3 closes one clock later and sample
* lasts 3 clocks, so sample falls 8 clocks after gate; gate falls at 16 us
* beam 10 nA from 5.8523 us to 15.8523 us, starting as sample falls
.param tr=1n
vpd pd_src 0 pwl(0 {vddl} 2.2523u {vddl} {2.2523u+tr} 0)
vrst rst_src 0 pwl(0 {vddl} 5.3508u {vddl} {5.3508u+tr} 0 16.8523u 0 {16.8523u+tr} {vddl})
vs3 s3_src 0 pwl(0 0 5.4521u 0 {5.4521u+tr} {vddl} 16.7513u {vddl} {16.7513u+tr} 0)
vhi hi_src 0 0
vs2 s2_src 0 {vddl}
vsample sample 0 pwl(0 0 5.5523u 0 {5.5523u+tr} {vddl} 5.8523u {vddl} {5.8523u+tr} 0)
vhold hold 0 pwl(0 0 16.2523u 0 {16.2523u+tr} {vddl} 16.6523u {vddl} {16.6523u+tr} 0)
* the adc switch tracks while sample or hold is high
badcon adc_on 0 v={vdd}*max(v(sample), v(hold))/{vddl}
badconb adc_onb 0 v={vdd}-v(adc_on)
idet vref iin pwl(0 0 5.8523u 0 {5.8523u+tr} 10n 15.8523u 10n {15.8523u+tr} 0)

* the adc holds the previous full-scale read, 1 V below the reset level
vprevious previous 0 1.3
sprevious previous vadc previous_on 0 previous_switch
vprevious_on previous_on 0 pwl(0 1 4u 1 4.001u 0)
.model previous_switch sw vt=0.5 ron=1k roff=1e15

.save v(vadc) v(sample) v(hold)
* picoampere currents at the summing node need abstol far below its 1 pA default
.options reltol=1e-5 abstol=1e-15
.tran 1n 17.5u 0 20n
.control
run
set wr_singlescale
set wr_vecnames
wrdata short.txt v(vadc) v(sample) v(hold)
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rpartition(')'); parent = stat(os.getppid()); spice = parent if parent[0].endswith('(ngspice') else stat(int(parent[2].split()[1])); assert spice[0].endswith('(ngspice'), spice[0]; print('cpu time of this run: %.2f s' % (sum(map(int, spice[2].split()[11:15])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
