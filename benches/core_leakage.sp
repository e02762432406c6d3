core leakage into the summing node, reset open, low range
.include circuits/core.spice

* supplies ramped from zero
vdd vdd 0 pwl(0 0 1u {vdd})
vref vref 0 pwl(0 0 1u 1.5)

* sum is held at the reference by the bench, out starts there and steps to the end of the swing
vsum sum 0 pwl(0 0 1u 1.5)
vout out 0 pwl(0 0 1u 1.5 5u 1.5 6u 0.5)

* the range is taken while the reset is closed, so p1 starts at the reference as in the channel
* high range to 2 us, s2 closes at 2.5 us, reset opens at 3 us, s3 closes at 3.5 us
.param edge=10n
vhi hi 0 pwl(0 0 1u {vdd} 2u {vdd} {2u+edge} 0)
vhib hib 0 pwl(0 0 2u 0 {2u+edge} {vdd})
vs2 s2 0 pwl(0 0 2.5u 0 {2.5u+edge} {vdd})
vrst rst 0 pwl(0 0 1u {vdd} 3u {vdd} {3u+edge} 0)
vrstb rstb 0 pwl(0 0 3u 0 {3u+edge} {vdd})
vs3 s3 0 pwl(0 0 3.5u 0 {3.5u+edge} {vdd})

xdut sum out vref rst rstb s3 hi hib s2 vdd 0 core

* The leakage is tens of femtoamperes. abstol is 0.1 fA, because 0.01 fA stopped on a timestep
* too small. gmin is cut from its 1 pS default, which would pass 1.5 pA at 1.5 V wherever ngspice
* adds it. With the kit's OSDI transistors the tt figure was the same with either gmin.
* A 1 pA bench source into sum read back as 1.000 pA over the leakage at tt and at fast.
.options reltol=1e-6 abstol=1e-16 gmin=1e-18 method=gear
.save i(vsum)
.tran 10n 100u

.control
run
* i(vsum) is positive for current that the core drives into sum, the sign that moves out down
meas tran leak avg i(vsum) from=50u to=100u
let leak_pa = leak * 1e12
echo "leak_pa = $&leak_pa"
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rpartition(')'); parent = stat(os.getppid()); spice = parent if parent[0].endswith('(ngspice') else stat(int(parent[2].split()[1])); assert spice[0].endswith('(ngspice'), spice[0]; print('cpu time of this run: %.2f s' % (sum(map(int, spice[2].split()[11:15])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
