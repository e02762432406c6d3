* supplies and reference ramped from zero
* Transients start from a trivial operating point at zero supply. An operating point of
* the kit buffers, latches and integrator together failed in about one mismatch sample
* in ten, and with 1.5 V against unpowered wells the solver fell back to a transient one.
* Operating-point and noise analyses take the dc values.
vdd vdd 0 dc {vdd} pwl(0 0 0.2u 0 0.7u {vdd})
vddl vddl 0 dc {vddl} pwl(0 0 0.2u {vddl})
vref0 vref_src 0 dc 1.5 pwl(0 0 0.2u 0 0.7u 1.5)
rref vref_src vref 100

* detector, returned to the reference
.param cdet=10p
cdet iin vref {cdet}
rdet iin vref 100g

* control ports through their source resistance
rrst rst_src rst 100
rs3 s3_src s3 100
rhi hi_src hi 100
rs2 s2_src s2 100
rpd pd_src pd 100

xdut iin vout vref rst s3 hi s2 pd vdd 0 vddl channel

* adc sampling load
xadc vout adc_on adc_onb vadc vdd 0 adc_load
