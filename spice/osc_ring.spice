* osc_ring: three-stage band-switched CML ring

* The loop inversion is the crossed feedback into the mux (n3n to ring_p).
* vbm and vbx are brought out for the divider's tails.
.subckt osc_ring vctrl band3 band2 band1 band0 ref_p ref_n sel_p sel_n vbn vbm vbx
+ n1p n1n n2p n2n n3p n3n vcc vss

* tail split
xtail vctrl vbn vbm vbx vcc vss osc_tail

* stage 1: edge-replacement mux
xmux n3n n3p ref_p ref_n sel_p sel_n vbm vbx n1p n1n vcc vss osc_mux

* stages 2 and 3
xstage2 n1p n1n vbm vbx n2p n2n vcc vss osc_stage
xstage3 n2p n2n vbm vbx n3p n3n vcc vss osc_stage

* band banks
xbank1 n1p n1n band3 band2 band1 band0 vss osc_bank
xbank2 n2p n2n band3 band2 band1 band0 vss osc_bank
xbank3 n3p n3n band3 band2 band1 band0 vss osc_bank
.ends osc_ring
