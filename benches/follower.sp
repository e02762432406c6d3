follower settling into the adc sampling load, gain and linearity

.include circuits/follower.spice
.include circuits/bias.spice

.options reltol=1e-6 vntol=1e-8 abstol=1e-14

.param edge=1n

* strobes
* Two reads of t_strobe each, from t_first and t_second, each 5 ns after its precharge opens.
.param t_first=1.005u t_second=2.005u t_strobe=100n
.csparam t_first={t_first}
.csparam t_second={t_second}
.csparam t_strobe={t_strobe}

vdd vdd 0 dc {vdd}

* ota output, through its output resistance
vin in_src 0 dc 1.0 ac 1 pwl(0 1.55 1.15u 1.55 1.2u 0.4)
rin in_src in 1k

* power-down inactive
vpd pd 0 dc 0
vpdb pdb 0 dc {vdd}

* bias from the channel's own generator
* It has a supply of its own so that i(vdd) stays the follower's current, and vib reads what it sinks.
vbias vddb 0 dc {vdd}
xbias vddb ib_src pd pdb vddb 0 bias
vib ib ib_src 0

* route from the bias cell, as estimated in the channel
xwib ib 0 cparasitic c=20f

xdut in out ib pd pdb vdd 0 follower

* adc sampling switch and 2 pF
xsn out sn cs 0 sg13_hv_nmos w=10u l=0.45u
xsp out spb cs vdd sg13_hv_pmos w=20u l=0.4u
xcs cs 0 cap_cmim w=36.5u l=36.5u

* precharge to the previous read
xpn pre_node pn cs 0 sg13_hv_nmos w=10u l=0.45u
xpp pre_node ppb cs vdd sg13_hv_pmos w=20u l=0.4u
vpre pre_src 0 dc 0
rpre pre_src pre_node 100

* switch drives
vsn sn_src 0 pwl(0 0 {t_first} 0 {t_first+edge} {vdd} {t_first+t_strobe} {vdd} {t_first+t_strobe+edge} 0
+ {t_second} 0 {t_second+edge} {vdd} {t_second+t_strobe} {vdd} {t_second+t_strobe+edge} 0)
vspb spb_src 0 pwl(0 {vdd} {t_first} {vdd} {t_first+edge} 0 {t_first+t_strobe} 0 {t_first+t_strobe+edge} {vdd}
+ {t_second} {vdd} {t_second+edge} 0 {t_second+t_strobe} 0 {t_second+t_strobe+edge} {vdd})
vpn pn_src 0 pwl(0 {vdd} {t_first-5n} {vdd} {t_first-5n+edge} 0 {t_first+195n} 0 {t_first+195n+edge} {vdd}
+ {t_second-5n} {vdd} {t_second-5n+edge} 0)
vppb ppb_src 0 pwl(0 0 {t_first-5n} 0 {t_first-5n+edge} {vdd} {t_first+195n} {vdd} {t_first+195n+edge} 0
+ {t_second-5n} 0 {t_second-5n+edge} {vdd})
rsn sn_src sn 500
rspb spb_src spb 500
rpn pn_src pn 500
rppb ppb_src ppb 500

.csparam vdd_c={vdd}

.control
set num_threads=1

set wr_singlescale
set wr_vecnames

* gain near 1 V in, and linearity over the 1 V swing
dc vin 0.99 1.01 0.005
wrdata follower_gain.txt v(out)
dc vin 0.5 1.5 0.01
wrdata follower_line.txt v(out)

* output noise, 1 kHz to 10 MHz, the bias cell's own noise included
alter vin dc = 1.0
noise v(out) vin dec 20 1k 10Meg
let vn = onoise_total*1e3
echo "vn_mv = $&vn"

* unloaded levels for the two reads
alter vin dc = 1.55
op
let out_hi = v(out)
let pre_a = out_hi - 1
set out_hi = $&out_hi
set pre_a = $&pre_a
let headroom = vdd_c - out_hi
echo "headroom_v = $&headroom"
let i_bias = i(vib)*1e6
echo "i_bias_ua = $&i_bias"
let i_fol = (-i(vdd) - i(vib))*1e6
echo "i_fol_ua = $&i_fol"
alter vin dc = 0.4
op
let out_lo = v(out)
let pre_b = out_lo + 1
set out_lo = $&out_lo
set pre_b = $&pre_b

* precharged 1 V below, then 1 V above, the precharge level moved between the reads
let switch_start = t_first + 95e-9
let switch_stop = t_first + 145e-9
let stop = t_second + 195e-9
set switch_start = $&switch_start
set switch_stop = $&switch_stop
set stop = $&stop
alter vpre pwl = [ 0 $pre_a $switch_start $pre_a $switch_stop $pre_b ]
tran 0.1n $stop 0 0.5n
wrdata follower_settle.txt v(cs)
let out_hi = $out_hi
let out_lo = $out_lo
print out_hi out_lo t_first t_second t_strobe > follower_levels.txt
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rpartition(')'); parent = stat(os.getppid()); spice = parent if parent[0].endswith('(ngspice') else stat(int(parent[2].split()[1])); assert spice[0].endswith('(ngspice'), spice[0]; print('cpu time of this run: %.2f s' % (sum(map(int, spice[2].split()[11:15])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
