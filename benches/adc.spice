* the adc's sampling switch and capacitor, about 1 kOhm and 2 pF
.subckt adc_load in on onb sample vdd vss
xn in on sample vss sg13_hv_nmos w=2u l=0.45u
xp in onb sample vdd sg13_hv_pmos w=5u l=0.4u
cs sample vss 2p
.ends adc_load
