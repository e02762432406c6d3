ota open-loop gain against output voltage
.include circuits/ota_core.spice
.include circuits/gain_boost.spice
.include circuits/ota.spice
.include circuits/bias.spice

* supplies and reference
vsup vdd 0 {vdd}
vref ref 0 1.5
vpd pd 0 0
vpdb pdb 0 {vdd}

* bias from the channel's own generator
* its own supply keeps i_supply the ota's current, and vib reads what it sinks
vbias vddb 0 {vdd}
xbias ib_src vddb pd pdb vddb 0 bias
vib ib ib_src 0

* differential input on inn, output unloaded
vdiff ninn ref 0
rinn ninn inn 1k
rinp ref inp 1k
xdut inp inn out ib pd pdb vdd 0 ota

.control
set num_threads=1
* the derivative needs the solver far below the configured reltol
option reltol=1e-7 vntol=1e-9 abstol=1e-15

op
let i_bias_ua = i(vib)*1e6
print i_bias_ua

let vin_mid_v = 0
let vin_top_v = 0
let vin_bottom_v = 0

* three sweeps, each zoomed on the last, since mid-range gain is far above 80 dB
dc vdiff -20m 20m 10u
meas dc vin_mid_v when v(out)=0.95 fall=1
let x_start = vin_mid_v - 1m
let x_stop = vin_mid_v + 1m
dc vdiff $&x_start $&x_stop 0.2u
meas dc vin_top_v when v(out)=1.65 fall=1
meas dc vin_bottom_v when v(out)=0.25 fall=1
let x_step = (vin_bottom_v - vin_top_v)/4000
let x_start = vin_top_v - 20*x_step
let x_stop = vin_bottom_v + 20*x_step
dc vdiff $&x_start $&x_stop $&x_step

let i_supply = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata ota_gain.txt v(out) i_supply
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rpartition(')'); parent = stat(os.getppid()); spice = parent if parent[0].endswith('(ngspice') else stat(int(parent[2].split()[1])); assert spice[0].endswith('(ngspice'), spice[0]; print('cpu time of this run: %.2f s' % (sum(map(int, spice[2].split()[11:15])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
