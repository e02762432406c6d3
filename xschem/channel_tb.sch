v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one low-range window: 10 pA for 1 ms, read by the sequencer's two strobes} -900 -480 0 0 0.4 0.4 {}
T {supplies and reference} -940 -400 0 0 0.3 0.3 {}
T {detector} -540 -400 0 0 0.3 0.3 {}
T {clock and sequencer inputs} -940 10 0 0 0.3 0.3 {}
T {control lines, 100 Ohm each} -940 300 0 0 0.3 0.3 {}
T {adc sampling load} 330 -140 0 0 0.3 0.3 {}
C {devices/vsource.sym} -900 -300 0 0 {name=vdd value="dc \{vdd\} pwl(0 0 0.2u 0 0.7u \{vdd\})"}
C {devices/lab_pin.sym} -900 -330 0 0 {name=p1 lab=vdd}
C {devices/gnd.sym} -900 -270 0 0 {name=l1 lab=0}
C {devices/vsource.sym} -800 -300 0 0 {name=vddl value="dc \{vddl\} pwl(0 0 0.2u \{vddl\})"}
C {devices/lab_pin.sym} -800 -330 0 0 {name=p2 lab=vddl}
C {devices/gnd.sym} -800 -270 0 0 {name=l2 lab=0}
C {devices/vsource.sym} -700 -300 0 0 {name=vref0 value="dc 1.5 pwl(0 0 0.2u 0 0.7u 1.5)"}
C {devices/lab_pin.sym} -700 -330 0 0 {name=p3 lab=vref_src}
C {devices/gnd.sym} -700 -270 0 0 {name=l3 lab=0}
C {devices/res.sym} -600 -300 0 0 {name=rref value=100 m=1}
C {devices/lab_pin.sym} -600 -330 0 0 {name=p4 lab=vref_src}
C {devices/lab_pin.sym} -600 -270 0 0 {name=p5 lab=vref}
C {devices/isource.sym} -500 -300 0 0 {name=idet value="pwl(0 0 5.8u 0 \{5.8u+tr\} 10p 1005.8u 10p \{1005.8u+tr\} 0)"}
C {devices/lab_pin.sym} -500 -330 0 0 {name=p6 lab=vref}
C {devices/lab_pin.sym} -500 -270 0 0 {name=p7 lab=iin}
C {devices/capa.sym} -400 -300 0 0 {name=cdet value=\{cdet\} m=1}
C {devices/lab_pin.sym} -400 -330 0 0 {name=p8 lab=iin}
C {devices/lab_pin.sym} -400 -270 0 0 {name=p9 lab=vref}
C {devices/res.sym} -300 -300 0 0 {name=rdet value=100g m=1}
C {devices/lab_pin.sym} -300 -330 0 0 {name=p10 lab=iin}
C {devices/lab_pin.sym} -300 -270 0 0 {name=p11 lab=vref}
C {devices/vsource.sym} -900 100 0 0 {name=vclk value="pulse(0 \{vddl\} 45n 10n 10n 40n 100n)"}
C {devices/lab_pin.sym} -900 70 0 0 {name=p12 lab=clk_src}
C {devices/gnd.sym} -900 130 0 0 {name=l4 lab=0}
C {devices/res.sym} -800 100 0 0 {name=rclk value=100 m=1}
C {devices/lab_pin.sym} -800 70 0 0 {name=p13 lab=clk_src}
C {devices/lab_pin.sym} -800 130 0 0 {name=p14 lab=clk}
C {devices/vsource.sym} -700 100 0 0 {name=vrstn value="pwl(0 0 300n 0 \{300n+tr\} \{vddl\})"}
C {devices/lab_pin.sym} -700 70 0 0 {name=p15 lab=rst_n}
C {devices/gnd.sym} -700 130 0 0 {name=l5 lab=0}
C {devices/vsource.sym} -600 100 0 0 {name=ven value="pwl(0 0 2u 0 \{2u+tr\} \{vddl\})"}
C {devices/lab_pin.sym} -600 70 0 0 {name=p16 lab=en}
C {devices/gnd.sym} -600 130 0 0 {name=l6 lab=0}
C {devices/vsource.sym} -500 100 0 0 {name=vgate value="pwl(0 0 5.0123u 0 \{5.0123u+tr\} \{vddl\} 1006u \{vddl\} \{1006u+tr\} 0)"}
C {devices/lab_pin.sym} -500 70 0 0 {name=p17 lab=gate}
C {devices/gnd.sym} -500 130 0 0 {name=l7 lab=0}
C {devices/vsource.sym} -400 100 0 0 {name=vrange value=0}
C {devices/lab_pin.sym} -400 70 0 0 {name=p18 lab=range_hi}
C {devices/gnd.sym} -400 130 0 0 {name=l8 lab=0}
C {devices/res.sym} -900 400 0 0 {name=rrst value=100 m=1}
C {devices/lab_pin.sym} -900 370 0 0 {name=p19 lab=rst_src}
C {devices/lab_pin.sym} -900 430 0 0 {name=p20 lab=rst}
C {devices/res.sym} -800 400 0 0 {name=rs3 value=100 m=1}
C {devices/lab_pin.sym} -800 370 0 0 {name=p21 lab=s3_src}
C {devices/lab_pin.sym} -800 430 0 0 {name=p22 lab=s3}
C {devices/res.sym} -700 400 0 0 {name=rhi value=100 m=1}
C {devices/lab_pin.sym} -700 370 0 0 {name=p23 lab=hi_src}
C {devices/lab_pin.sym} -700 430 0 0 {name=p24 lab=hi}
C {devices/res.sym} -600 400 0 0 {name=rs2 value=100 m=1}
C {devices/lab_pin.sym} -600 370 0 0 {name=p25 lab=s2_src}
C {devices/lab_pin.sym} -600 430 0 0 {name=p26 lab=s2}
C {devices/res.sym} -500 400 0 0 {name=rpd value=100 m=1}
C {devices/lab_pin.sym} -500 370 0 0 {name=p27 lab=pd_src}
C {devices/lab_pin.sym} -500 430 0 0 {name=p28 lab=pd}
C {channel.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -140 -120 0 0 {name=p29 lab=iin}
C {devices/lab_pin.sym} -140 -80 0 0 {name=p30 lab=vref}
C {devices/lab_pin.sym} -140 -20 0 0 {name=p31 lab=rst}
C {devices/lab_pin.sym} -140 20 0 0 {name=p32 lab=s3}
C {devices/lab_pin.sym} -140 60 0 0 {name=p33 lab=hi}
C {devices/lab_pin.sym} -140 100 0 0 {name=p34 lab=s2}
C {devices/lab_pin.sym} -140 140 0 0 {name=p35 lab=pd}
C {devices/lab_pin.sym} -40 -180 0 0 {name=p36 lab=vdd}
C {devices/lab_pin.sym} 40 -180 0 1 {name=p37 lab=vddl}
C {devices/gnd.sym} 0 180 0 0 {name=l9 lab=0}
C {devices/lab_pin.sym} 140 0 0 1 {name=p38 lab=vout}
C {adc_load.sym} 400 0 0 0 {name=xadc}
C {devices/lab_pin.sym} 320 -20 0 0 {name=p39 lab=vout}
C {devices/lab_pin.sym} 320 20 0 0 {name=p40 lab=adc_on}
C {devices/lab_pin.sym} 320 40 0 0 {name=p41 lab=adc_onb}
C {devices/lab_pin.sym} 480 0 0 1 {name=p42 lab=vadc}
C {devices/lab_pin.sym} 400 -80 0 0 {name=p43 lab=vdd}
C {devices/gnd.sym} 400 80 0 0 {name=l10 lab=0}
C {devices/code_shown.sym} 100 250 0 0 {name=blocks only_toplevel=false value="
* the channel's blocks, which signoff replaces by the extracted macro
.include circuits/core.spice
.include circuits/ota_core.spice
.include circuits/gain_boost.spice
.include circuits/ota.spice
.include circuits/bias.spice
.include circuits/lshift.spice
.include circuits/follower.spice

* sequencer in d_cosim, its outputs through 10 Ohm of wiring into the control lines
.include benches/sequencer.inc
"}
C {devices/code_shown.sym} 100 520 0 0 {name=run only_toplevel=false value="
.param cdet=10p tr=1n
.save v(vadc) v(vout) v(sample) v(hold)
* picoampere currents at the summing node need abstol below its 1 pA default
.options reltol=1e-5 abstol=1e-13
.tran 1n 1008u 0 100n
.control
run
set wr_singlescale
set wr_vecnames
wrdata testbench.txt v(vadc) v(vout) v(sample) v(hold)
shell python3 -c \\"import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rpartition(')'); parent = stat(os.getppid()); spice = parent if parent[0].endswith('(ngspice') else stat(int(parent[2].split()[1])); assert spice[0].endswith('(ngspice'), spice[0]; print('cpu time of this run: %.2f s' % (sum(map(int, spice[2].split()[11:15])) / os.sysconf('SC_CLK_TCK')))\\"
.endc
"}
