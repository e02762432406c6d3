* one low-range window with bench controls, read through the adc as the proof reads it
* reset opens at t_open, s3 closes a clock later, the adc tracks for three clocks from t_sample,
* the beam runs from t_beam for t_window, and the adc tracks again for four clocks from t_hold
.param tr=1n i_beam=10p t_beam_length=1m
.param t_open=8u t_sample={t_open+0.2u} t_beam={t_sample+0.4u} t_hold={t_beam+t_beam_length+0.1u} t_end={t_hold+0.6u}
.csparam t_open={t_open}
.csparam t_sample={t_sample}
.csparam t_beam={t_beam}
.csparam t_beam_length={t_beam_length}
.csparam t_hold={t_hold}
.csparam i_beam={i_beam}
vrst rst_src 0 pwl(0 {vddl} {t_open} {vddl} {t_open+tr} 0)
vs3 s3_src 0 pwl(0 0 {t_open+0.1u} 0 {t_open+0.1u+tr} {vddl})
vhi hi_src 0 0
vs2 s2_src 0 {vddl}
vpd pd_src 0 0
vadcon adc_on 0 pwl(0 0 {t_sample} 0 {t_sample+tr} {vdd} {t_sample+0.3u} {vdd} {t_sample+0.3u+tr} 0
+ {t_hold} 0 {t_hold+tr} {vdd} {t_hold+0.4u} {vdd} {t_hold+0.4u+tr} 0)
vadconb adc_onb 0 pwl(0 {vdd} {t_sample} {vdd} {t_sample+tr} 0 {t_sample+0.3u} 0 {t_sample+0.3u+tr} {vdd}
+ {t_hold} {vdd} {t_hold+tr} 0 {t_hold+0.4u} 0 {t_hold+0.4u+tr} {vdd})
idet vref iin pwl(0 0 {t_beam} 0 {t_beam+tr} {i_beam} {t_beam+t_beam_length} {i_beam} {t_beam+t_beam_length+tr} 0)

* the adc holds the previous full-scale read, 1 V below the reset level
vprevious previous 0 1.3
sprevious previous vadc previous_on 0 previous_switch
vprevious_on previous_on 0 pwl(0 1 4u 1 4.001u 0)
.model previous_switch sw vt=0.5 ron=1k roff=1e15

.save v(vadc) v(vout) v(adc_on)
.options reltol=1e-5 abstol=1e-13
.tran 1n {t_end} 0 100n
.control
run
set wr_singlescale
set wr_vecnames
wrdata channel.txt v(vadc) v(vout) v(adc_on)
print t_open t_sample t_beam t_beam_length t_hold i_beam > channel_times.txt
.endc
