# clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk] ;# jitter of the 10 MHz source
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs] ;# a kit buffer of drive 4 stands in for the unknown sources
set_load 0.010 [get_ports {rst s3 hi s2 pd}] ;# the input of a kit buf_1 before each level shifter, and its route
set_load 0.050 [get_ports {sample hold}] ;# the longer route to the ADC and its input gate

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# asynchronous inputs
# Each ends on the first flop of a synchroniser, so hold means nothing there and only a
# bound on the wire to that flop is kept.
set_input_delay 0 -clock clk [get_ports {en gate range_hi rst_n}] ;# no clock of their own, so each bound below counts from the pin
set_max_delay 10 -ignore_clock_latency -from [get_ports {en gate range_hi}] ;# within a tenth of a clock of each other at their synchronisers
set_false_path -hold -from [get_ports {en gate range_hi}]
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n] ;# asserts at once, its release is retimed by the reset synchroniser
set_false_path -hold -from [get_ports rst_n]

# switch controls
set_output_delay {*}$outside -max 90 [get_ports {rst s3 hi s2 pd}] ;# 10 ns from the edge to the pin, the rest of the clock for shifter and switch
set_output_delay {*}$outside -min 0 [get_ports {rst s3 hi s2 pd}] ;# nothing samples them downstream, they only must not move before the edge

# adc strobes
set_output_delay {*}$outside -max 50 [get_ports {sample hold}] ;# half the clock for the route and the ADC's input stage
set_output_delay {*}$outside -min 0 [get_ports {sample hold}] ;# they only must not move before the edge
