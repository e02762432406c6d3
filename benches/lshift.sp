level shifter skew behind the kit's 1.2 v cells, into the reset switch's gates
.include circuits/lshift.spice

.param edge=1n t_rise=10n t_fall=60n t_stop=110n
.csparam t_rise={t_rise}
.csparam t_fall={t_fall}
.csparam t_stop={t_stop}
.csparam vdd_level={vdd}
.csparam vddl_level={vddl}

vdd vdd 0 dc {vdd}
vddl vddl 0 dc {vddl}

* 1.2 v port through its source resistance
vin in_src 0 pwl(0 0 {t_rise} 0 {t_rise+edge} {vddl} {t_fall} {vddl} {t_fall+edge} 0)
rin in_src in 100

* the channel's drive, as placed for each shifter
xbuf a in vddl 0 sg13g2_buf_1
xinv ab a vddl 0 sg13g2_inv_1
xdut a ab y yb vdd 0 lshift

* the reset switch of the core, channels held at 1.5 v
vref vref 0 dc 1.5
vchan chan 0 dc 1.5
xtg1n chan y chan 0 sg13_hv_nmos w=1u l=0.45u
xtg2n chan y chan 0 sg13_hv_nmos w=1u l=0.45u
xtg1p chan yb chan vref sg13_hv_pmos w=1.6u l=0.4u
xtg2p chan yb chan vdd sg13_hv_pmos w=2.5u l=0.4u

.save v(in) v(y) v(yb) i(vdd)
.tran 1p {t_stop} 0 5p
.control
run
set wr_singlescale
set wr_vecnames
let i_vdd = -i(vdd)
wrdata lshift.txt v(in) v(y) v(yb) i_vdd
print t_rise t_fall t_stop vdd_level vddl_level > lshift_times.txt
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rpartition(')'); parent = stat(os.getppid()); spice = parent if parent[0].endswith('(ngspice') else stat(int(parent[2].split()[1])); assert spice[0].endswith('(ngspice'), spice[0]; print('cpu time of this run: %.2f s' % (sum(map(int, spice[2].split()[11:15])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
