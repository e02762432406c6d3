* bench clock, 10 MHz with 10 ns edges, crossing vddl/2 at 50 ns + k 100 ns
* It reaches only the sequencer's input bridge; each sharp edge restarted the solver's
* step at a few picoseconds, and 10 ns edges take a third fewer time points.
vclk clk_src 0 pulse(0 {vddl} 45n 10n 10n 40n 100n)
rclk clk_src clk 100
