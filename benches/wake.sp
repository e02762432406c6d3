wolframcup wake from power-down
.include circuits/core.spice
.include circuits/ota.spice
.include circuits/bias.spice
.include circuits/lshift.spice
.include circuits/follower.spice
.include circuits/channel.spice
.include benches/fixture.inc

.include benches/sequencer.inc

* asleep after the supply ramp, en at 3 us, no gate
.param tr=1n
vrstn rst_n 0 pwl(0 0 300n 0 {300n+tr} {vddl})
ven en 0 pwl(0 0 3u 0 {3u+tr} {vddl})
vgate gate 0 0
vrange range_hi 0 0
idet vref iin 0

.save v(vout) v(en)
.tran 1n 10u 0 10n
.control
run
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(vout) v(en)
.endc
.end
