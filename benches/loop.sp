wolframcup loop gains: the integrator broken at the summing node, each gain boost at its output
.include circuits/core.spice
.include circuits/ota_core.spice
.include circuits/gain_boost.spice
.include circuits/ota.spice
.include circuits/bias.spice
.include circuits/follower.spice

* the analog path of the channel, with the summing node opened between core and ota
.param rst_on=1 hi_on=0
vdd vdd 0 {vdd}
vref0 vref_src 0 1.5
rref vref_src vref 100
.param cdet=10p
cdet sum vref {cdet}
rdet sum vref 100g
* holds the operating point when the reset is open
* The inductor gives the operating point a path at dc, which the solver needs with the
* reset open, and is over 6 TOhm from 1 kHz up, where the resistor sets the feedback.
rhold sum out 1t noisy=0
lhold sum out 1g

vrst rst_h 0 {rst_on*vdd}
vrstb rst_hb 0 {vdd-rst_on*vdd}
vs3 s3_h 0 {vdd-rst_on*vdd}
vhi hi_h 0 {hi_on*vdd}
vhib hi_hb 0 {vdd-hi_on*vdd}
vs2 s2_h 0 {vdd-hi_on*vdd}
vpd pd_h 0 0
vpdb pd_hb 0 {vdd}

xcore sum out vref rst_h rst_hb s3_h hi_h hi_hb s2_h vdd 0 core
* double injection at the ota input, so that its gate load stays in the loop
vvinj vinj 0 dc 0 ac 1
viinj iinj 0 dc 0 ac 0
einj probe sum vinj 0 1
vprobe inn probe 0
ginj 0 inn iinj 0 1
xotacore vref inn out ib_ota pd_h pd_hb vdd 0 fm fo vgm_gate vgo_gate yn ota_core

* gain boosts, each with a double injection between its output and the cascode gate
xboostout fo yn vgo ib_ota pd_h vdd 0 gain_boost
vvout vinj_out 0 dc 0 ac 0
viout iinj_out 0 dc 0 ac 0
eout probe_out vgo vinj_out 0 1
vprobe_out vgo_gate probe_out 0
gout 0 vgo_gate iinj_out 0 1
xboostmirror fm yn vgm ib_ota pd_h vdd 0 gain_boost
vvmirror vinj_mirror 0 dc 0 ac 0
vimirror iinj_mirror 0 dc 0 ac 0
emirror probe_mirror vgm vinj_mirror 0 1
vprobe_mirror vgm_gate probe_mirror 0
gmirror 0 vgm_gate iinj_mirror 0 1
xwires fm fo vgm_gate vgo_gate yn 0 ota_wires
xbias ib_ota ib_fol pd_h pd_hb vdd 0 bias
xfol out vout ib_fol pd_h pd_hb vdd 0 follower
cload vout 0 2p

.ac dec 40 100 1g
* the floating top plates of the range bank need a path at dc in the low range
* 1e15 Ohm was not enough at slow, where the low range fell back to a wrong transient operating point
.options rshunt=1e12
.control
set wr_singlescale
set wr_vecnames

* reset
alterparam rst_on=1
alterparam hi_on=0
reset
op
let i_supply = -i(vdd)
let v_out = v(out)
let v_ref = v(vref)
print i_supply v_out v_ref > loop_op_reset
alter vvinj ac=1
alter viinj ac=0
run
let tv = -v(sum)/v(inn)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_voltage_reset tv_re tv_im
alter vvinj ac=0
alter viinj ac=1
run
let iy_re = real(i(vprobe))
let iy_im = imag(i(vprobe))
wrdata loop_current_reset iy_re iy_im

* low
alterparam rst_on=0
alterparam hi_on=0
reset
op
let i_supply = -i(vdd)
let v_out = v(out)
let v_ref = v(vref)
print i_supply v_out v_ref > loop_op_low
alter vvinj ac=1
alter viinj ac=0
run
let tv = -v(sum)/v(inn)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_voltage_low tv_re tv_im
alter vvinj ac=0
alter viinj ac=1
run
let iy_re = real(i(vprobe))
let iy_im = imag(i(vprobe))
wrdata loop_current_low iy_re iy_im

* high
alterparam rst_on=0
alterparam hi_on=1
reset
op
let i_supply = -i(vdd)
let v_out = v(out)
let v_ref = v(vref)
print i_supply v_out v_ref > loop_op_high
alter vvinj ac=1
alter viinj ac=0
run
let tv = -v(sum)/v(inn)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_voltage_high tv_re tv_im
alter vvinj ac=0
alter viinj ac=1
run
let iy_re = real(i(vprobe))
let iy_im = imag(i(vprobe))
wrdata loop_current_high iy_re iy_im

* boost out, low range integrating
alterparam rst_on=0
alterparam hi_on=0
reset
op
let i_supply = -i(vdd)
let v_out = v(out)
let v_ref = v(vref)
print i_supply v_out v_ref > loop_op_boost_out
alter vvinj ac=0
alter viinj ac=0
alter vvout ac=1
alter viout ac=0
run
let tv = -v(vgo)/v(vgo_gate)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_voltage_boost_out tv_re tv_im
alter vvout ac=0
alter viout ac=1
run
let iy_re = real(i(vprobe_out))
let iy_im = imag(i(vprobe_out))
wrdata loop_current_boost_out iy_re iy_im
alter viout ac=0

* boost mirror, low range integrating
alterparam rst_on=0
alterparam hi_on=0
reset
op
let i_supply = -i(vdd)
let v_out = v(out)
let v_ref = v(vref)
print i_supply v_out v_ref > loop_op_boost_mirror
alter vvinj ac=0
alter viinj ac=0
alter vvmirror ac=1
alter vimirror ac=0
run
let tv = -v(vgm)/v(vgm_gate)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_voltage_boost_mirror tv_re tv_im
alter vvmirror ac=0
alter vimirror ac=1
run
let iy_re = real(i(vprobe_mirror))
let iy_im = imag(i(vprobe_mirror))
wrdata loop_current_boost_mirror iy_re iy_im
alter vimirror ac=0
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rpartition(')'); parent = stat(os.getppid()); spice = parent if parent[0].endswith('(ngspice') else stat(int(parent[2].split()[1])); assert spice[0].endswith('(ngspice'), spice[0]; print('cpu time of this run: %.2f s' % (sum(map(int, spice[2].split()[11:15])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
