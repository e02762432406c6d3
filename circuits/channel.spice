.subckt channel iin vout vref rst s3 hi s2 pd vdd vss vddl

* control drivers, kit buffers into the shifters
xbrst rst_a rst vddl vss sg13g2_buf_1
xirst rst_ab rst_a vddl vss sg13g2_inv_1
xlrst rst_a rst_ab rst_h rst_hb vdd vss lshift
xbs3 s3_a s3 vddl vss sg13g2_buf_1
xis3 s3_ab s3_a vddl vss sg13g2_inv_1
xls3 s3_a s3_ab s3_h s3_hb vdd vss lshift
xbhi hi_a hi vddl vss sg13g2_buf_1
xihi hi_ab hi_a vddl vss sg13g2_inv_1
xlhi hi_a hi_ab hi_h hi_hb vdd vss lshift
xbs2 s2_a s2 vddl vss sg13g2_buf_1
xis2 s2_ab s2_a vddl vss sg13g2_inv_1
xls2 s2_a s2_ab s2_h s2_hb vdd vss lshift
xbpd pd_a pd vddl vss sg13g2_buf_1
xipd pd_ab pd_a vddl vss sg13g2_inv_1
xlpd pd_a pd_ab pd_h pd_hb vdd vss lshift

* analog path
xcore iin out vref rst_h rst_hb s3_h hi_h hi_hb s2_h vdd vss core
xota vref iin out ib_ota pd_h pd_hb vdd vss ota
xbias ib_ota ib_fol pd_h pd_hb vdd vss bias
xfol out vout ib_fol pd_h pd_hb vdd vss follower

.ends channel
