wolframcup proof, 10 pA for 1 ms read in both ranges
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

* low-range window from gate at 5 us, beam 5.8 us to 1005.8 us, gate falls at 1006 us
* range_hi at 1007 us, high-range window pending from 1007.5 us, beam 1010 us to 2010 us
.param tr=1n
vrstn rst_n 0 pwl(0 0 300n 0 {300n+tr} {vddl})
ven en 0 pwl(0 0 2u 0 {2u+tr} {vddl})
vgate gate 0 pwl(0 0 5.0123u 0 {5.0123u+tr} {vddl} 1006u {vddl} {1006u+tr} 0 1007.5u 0 {1007.5u+tr} {vddl} 2010.2u {vddl} {2010.2u+tr} 0)
vrange range_hi 0 pwl(0 0 1007u 0 {1007u+tr} {vddl})
idet vref iin pwl(0 0 5.8u 0 {5.8u+tr} 10p 1005.8u 10p {1005.8u+tr} 0 1010u 0 {1010u+tr} 10p 2010u 10p {2010u+tr} 0)

* the adc holds the previous full-scale read, 1 V below the reset level
vprevious previous 0 1.3
sprevious previous vadc previous_on 0 previous_switch
vprevious_on previous_on 0 pwl(0 1 4u 1 4.001u 0)
.model previous_switch sw vt=0.5 ron=1k roff=1e15

.save v(vadc) v(vout) v(sample) v(hold)
* picoampere currents at the summing node need abstol below its 1 pA default
* At 1 fA the high range took 17 Newton iterations a step, against 3 at 0.1 pA, and a
* 50 us window read the same within 0.2% at tt and fast (design failures, proof run time).
.options reltol=1e-5 abstol=1e-13
.tran 1n 2011.5u 0 100n
.control
run
set wr_singlescale
set wr_vecnames
wrdata proof.txt v(vadc) v(vout) v(sample) v(hold)
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rpartition(')'); parent = stat(os.getppid()); spice = parent if parent[0].endswith('(ngspice') else stat(int(parent[2].split()[1])); assert spice[0].endswith('(ngspice'), spice[0]; print('cpu time of this run: %.2f s' % (sum(map(int, spice[2].split()[11:15])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
