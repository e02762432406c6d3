bias start-up after a supply ramp and after power-down

.include circuits/bias.spice

.param tramp=100u tpd=130u twake=150u tend=170u tedge=2n
.csparam tramp={tramp}
.csparam twake={twake}
.csparam tend={tend}

* supplies, one source for the bias and one for each load, same ramp
vdd vdd 0 dc 0 pwl(0 0 {tramp} {vdd})
vota vdd_ota 0 dc 0 pwl(0 0 {tramp} {vdd})
vfol vdd_fol 0 dc 0 pwl(0 0 {tramp} {vdd})

* power-down from a level shifter, through its output resistance
vpd pd_src 0 dc 0 pwl(0 0 {tpd} 0 {tpd+tedge} {vdd} {twake} {vdd} {twake+tedge} 0)
vpdb pdb_src 0 dc 0 pwl(0 0 {tramp} {vdd} {tpd} {vdd} {tpd+tedge} 0 {twake} 0 {twake+tedge} {vdd})
rpd pd_src pd 2k
rpdb pdb_src pdb 2k
xwpd pd 0 cparasitic c=30f
xwpdb pdb 0 cparasitic c=30f

* supply value for the operating point
.csparam vdd_op={vdd}

xdut iota ifol pd pdb vdd 0 bias

* loads, the ota and follower reference diodes
xlota iota iota vdd_ota vdd_ota sg13_hv_pmos w=10u l=2u
xlfol ifol ifol vdd_fol vdd_fol sg13_hv_pmos w=32u l=2u ng=4

.control
set num_threads=1

* operating point at the full supply
* the sources start from zero in the transient. An operating point caught in the
* zero-current state would show as a ratio far above 1
alter vdd dc = $&vdd_op
alter vota dc = $&vdd_op
alter vfol dc = $&vdd_op
alter vpdb dc = $&vdd_op
op
let iota_op = -i(vota)
let ifol_op = -i(vfol)
let ibias_op = -i(vdd)
print iota_op ifol_op ibias_op tramp twake tend > startup_op.txt

* ramp, power-down, wake
alter vdd dc = 0
alter vota dc = 0
alter vfol dc = 0
alter vpdb dc = 0
let tend_value = tend
set tend_value = $&tend_value
tran 1n $tend_value 0 20n
let i_iota = -i(vota)
let i_all = -i(vdd) - i(vota) - i(vfol)
set wr_singlescale
set wr_vecnames
wrdata startup.txt i_iota i_all
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rpartition(')'); parent = stat(os.getppid()); spice = parent if parent[0].endswith('(ngspice') else stat(int(parent[2].split()[1])); assert spice[0].endswith('(ngspice'), spice[0]; print('cpu time of this run: %.2f s' % (sum(map(int, spice[2].split()[11:15])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
