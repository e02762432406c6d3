* sequencer in d_cosim, clocked from the bench
* rst, s2 and pd leave the wrapper inverted, since d_cosim starts every output at 0.
* One bridge threshold, so that an edge never passes through x.
ain [clk rst_n en gate range_hi] [clk_d rst_n_d en_d gate_d range_hi_d] input_bridge
aseq [clk_d rst_n_d en_d gate_d range_hi_d] [rst_b_d s3_d hi_d s2_b_d pd_b_d sample_d hold_d] sequencer
aout [~rst_b_d s3_d hi_d ~s2_b_d ~pd_b_d sample_d hold_d] [rst_out s3_out hi_out s2_out pd_out sample hold] output_bridge
.model input_bridge adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=100p fall_delay=100p
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=100p
* The bridges' edges take 1 ns. With 100 ps the solver stopped at reltol 1e-5 where a sequencer
* output began its edge, in 4 of 24 seeded window trains (design failures, window train).
.model output_bridge dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=1n t_fall=1n

* sequencer outputs into the channel through the wiring
rseqrst rst_out rst_src 10
rseqs3 s3_out s3_src 10
rseqhi hi_out hi_src 10
rseqs2 s2_out s2_src 10
rseqpd pd_out pd_src 10

* the adc tracks while sample or hold is high
aadcor [sample_d hold_d] adc_d adc_or
aadc [adc_d ~adc_d] [adc_on adc_onb] adc_drive
.model adc_or d_or(rise_delay=100p fall_delay=100p)
.model adc_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
