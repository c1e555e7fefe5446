* divider: tap_buf, ilfd, banks, cml2cmos and tspc_div

* tap buffer and divide-by-3, the part that loads the ring
.subckt divider_front in_p in_n vbm vbx vbn band3 band2 band1 band0
+ div_p div_n clk_p clk_n vcc vss

* ring phase to the injectors and the select flops
xtap in_p in_n clk_p clk_n vbn vcc vss tap_buf

* divide by 3
xilfd clk_p vbm vbx div_p div_n n1p n1n n2p n2n n3p n3n vcc vss ilfd

* one bank a node pair, on the ring's band code, its switches three in series
xbank1 n1p n1n band3 band2 band1 band0 vss ilfd_bank
xbank2 n2p n2n band3 band2 band1 band0 vss ilfd_bank
xbank3 n3p n3n band3 band2 band1 band0 vss ilfd_bank
.ends divider_front

.subckt divider in_p in_n vbm vbx vbn band3 band2 band1 band0 ratio1 ratio0 swallow div_reset
+ div_p div_n clk_p clk_n div_cmos pulse vcc vddl vss

xfront in_p in_n vbm vbx vbn band3 band2 band1 band0 div_p div_n clk_p clk_n vcc vss divider_front

* CMOS clock and counter
xconv div_p div_n div_cmos vbn vcc vddl vss cml2cmos
xcount div_cmos ratio1 ratio0 swallow div_reset pulse vddl vss tspc_div
.ends divider
