wolframcup leakage window of the low range, with the nets of the ota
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

* the low-range half of benches/leakage.sp, which opens the reset at 8 us, calibrates with
* 1 nA from 11 us to 61 us and integrates zero input from 0.2 ms to 2.1 ms
.param tr=1n t_half=2.1m
.param t_open=8u t_cal=11u t_cal_end=61u t_leak=0.2m
.param i_cal_low=1n
.csparam t_half={t_half}
.csparam t_cal={t_cal}
.csparam t_cal_end={t_cal_end}
.csparam t_leak={t_leak}
.csparam i_cal_low={i_cal_low}

* C0's series resistor in the kit's cap_cmim (55 mOhm) from --at c0_series=OHMS, left alone at 0
.param c0_series=0
.csparam c0_series={c0_series}

vrst rst_src 0 pwl(0 {vddl} {t_open} {vddl} {t_open+tr} 0)
vs3 s3_src 0 pwl(0 0 {t_open+0.1u} 0 {t_open+0.1u+tr} {vddl})
vs2 s2_src 0 {vddl}
vhi hi_src 0 0
vpd pd_src 0 0
vadcon adc_on 0 {vdd}
vadconb adc_onb 0 0
idet vref iin pwl(0 0 {t_cal} 0 {t_cal+tr} {i_cal_low} {t_cal_end} {i_cal_low} {t_cal_end+tr} 0)

.save v(vout) v(iin) v(vref) v(xdut.out) v(xdut.ib_ota)
+ v(xdut.xota.fm) v(xdut.xota.fo) v(xdut.xota.vgm) v(xdut.xota.vgo) v(xdut.xota.yn)
+ v(xdut.xota.xcore.tail) v(xdut.xota.xcore.a) v(xdut.xota.xcore.b) v(xdut.xota.xcore.c)
+ v(xdut.xota.xcore.nb) v(xdut.xota.xcore.xb) v(xdut.xota.xcore.vcn) v(xdut.xota.xcore.vcp)
+ v(xdut.xota.xcore.yp) v(xdut.xota.xcore.zp)
+ v(xdut.xota.xboostout.s) v(xdut.xota.xboostout.d) v(xdut.xota.xboostmirror.s) v(xdut.xota.xboostmirror.d)
.options reltol=1e-6 abstol=1e-15
.tran 10n {t_half} 0 2u
.control
* x21 is C0 in the merged and in Magic's netlist of the macro, which netlists/slopes.py checks
if c0_series > 0
  alter @r.xdut.x21.r1[resistance] = c0_series
end
let r_c0 = @r.xdut.x21.r1[resistance]
run
set wr_singlescale
set wr_vecnames
wrdata leakage_nodes.txt v(vout) v(iin) v(vref) v(xdut.out) v(xdut.ib_ota) v(xdut.xota.fm) v(xdut.xota.fo) v(xdut.xota.vgm) v(xdut.xota.vgo) v(xdut.xota.yn) v(xdut.xota.xcore.tail) v(xdut.xota.xcore.a) v(xdut.xota.xcore.b) v(xdut.xota.xcore.c) v(xdut.xota.xcore.nb) v(xdut.xota.xcore.xb) v(xdut.xota.xcore.vcn) v(xdut.xota.xcore.vcp) v(xdut.xota.xcore.yp) v(xdut.xota.xcore.zp) v(xdut.xota.xboostout.s) v(xdut.xota.xboostout.d) v(xdut.xota.xboostmirror.s) v(xdut.xota.xboostmirror.d)
print t_half t_cal t_cal_end t_leak i_cal_low c0_series r_c0 > leakage_nodes_times.txt
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rpartition(')'); parent = stat(os.getppid()); spice = parent if parent[0].endswith('(ngspice') else stat(int(parent[2].split()[1])); assert spice[0].endswith('(ngspice'), spice[0]; print('cpu time of this run: %.2f s' % (sum(map(int, spice[2].split()[11:15])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
