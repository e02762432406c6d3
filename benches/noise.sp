wolframcup output noise and charge gain, low and high range integrating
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

* controls held at low-range integrate levels
vrst rst_src 0 0
vs3 s3_src 0 {vddl}
vhi hi_src 0 0
vs2 s2_src 0 {vddl}
vpd pd_src 0 0
vadcon adc_on 0 {vdd}
vadconb adc_onb 0 0
idet vref iin 0 ac 1

* holds the operating point across the open reset, its own noise left out
* The inductor gives the operating point a path at dc, which the solver needs with the
* reset open, and is over 6 TOhm from 1 kHz up, where the resistor sets the feedback.
rhold iin xdut.out 1t noisy=0
lhold iin xdut.out 1g

* the floating top plates of the range bank need a path at dc in the low range
* 1e15 Ohm was not enough at slow, where the low range fell back to a wrong transient operating point
.options rshunt=1e12
.noise v(vout) idet dec 40 1k 10meg
.csparam vddl_level={vddl}
.control
op
let i_supply = -i(vdd) - i(vddl)
let v_out = v(xdut.out)
let v_vout = v(vout)
let v_ref = v(vref)
let v_dd = v(vdd)
print i_supply v_out v_vout v_ref v_dd > noise_op.txt
run
setplot noise2
print onoise_total > noise_total.txt

* charge gain dvout/dq from the current input, well inside the band
ac lin 1 10k 10k
let charge_gain = mag(v(vout)) * 2 * pi * real(frequency)
print charge_gain > noise_gain.txt

* high range
alter vhi dc = $&vddl_level
alter vs2 dc = 0
op
let i_supply = -i(vdd) - i(vddl)
let v_out = v(xdut.out)
let v_vout = v(vout)
let v_ref = v(vref)
let v_dd = v(vdd)
let v_hi = v(xdut.hi_h)
let v_s2 = v(xdut.s2_h)
print i_supply v_out v_vout v_ref v_dd v_hi v_s2 > noise_op_high.txt
noise v(vout) idet dec 40 1k 10meg
print onoise_total > noise_total_high.txt
ac lin 1 10k 10k
let charge_gain = mag(v(vout)) * 2 * pi * real(frequency)
print charge_gain > noise_gain_high.txt
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rpartition(')'); parent = stat(os.getppid()); spice = parent if parent[0].endswith('(ngspice') else stat(int(parent[2].split()[1])); assert spice[0].endswith('(ngspice'), spice[0]; print('cpu time of this run: %.2f s' % (sum(map(int, spice[2].split()[11:15])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
