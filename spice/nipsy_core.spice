* nipsy_core: ring, divider, select, PFD, pump, sampler and output

.subckt nipsy_core ref_in clk_out_p clk_out_n
+ band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0
+ strim5 strim4 strim3 strim2 strim1 strim0
+ preset6 preset5 preset4 preset3 preset2 preset1 preset0
+ ratio1 ratio0 swallow delay1 delay0 suppress loop_hold div_reset
+ early ref_first in_window above_preset pulse vcc vddl vss

* bias
xbias vbn vcc vss bias_beta

* ring with its mux, tail split and banks
xring vctrl band3 band2 band1 band0 ref_p ref_n sel_p sel_n vbn vbm vbx
+ n1p n1n n2p n2n n3p n3n vcc vss osc_ring

* divider chain, fed from the mux's ring input
xdiv n3p n3n vbm vbx vbn band3 band2 band1 band0 ratio1 ratio0 swallow div_reset
+ div_p div_n clk_p clk_n div_cmos pulse vcc vddl vss divider

* window, PFD gate, its replica and the arm pulse
* The gate latch is clocked from stage 3 itself (ring_p = n3n, the mux's
* ring_p input), so the PFD sees the ring's own N-th edge before the mux
* drops it, and the replica latch is clocked from ref_p/ref_n at the mux.
* The routes between xretime and xsel are loaded inside the two cells.
xretime pulse div_p div_n clk_p clk_n delay1 delay0 suppress sel_l4_p sel_l4_n sel_vref
+ sel_l3_p sel_l3_n sel_l5_p sel_arm_p sel_arm_n sel_sup arm vbn vcc vddl vss sel_retime
xsel n3n n3p ref_p ref_n sel_l3_p sel_l3_n sel_l5_p sel_arm_p sel_arm_n sel_sup
+ sel_p sel_n gate_p gate_n rgate_p rgate_n in_window sel_l4_p sel_l4_n sel_vref vbn vcc vddl vss sel_gen

* reference and the PFD inputs
xref ref_in rgate_p rgate_n gate_p gate_n ref_p ref_n ref_cmos ring_cmos vbn vcc vddl vss ref_buf

* PFD and pump
xpfd ref_cmos ring_cmos arm up dn ref_first vddl vss pfd
xpump up dn trim5 trim4 trim3 trim2 trim1 trim0
+ preset6 preset5 preset4 preset3 preset2 preset1 preset0 loop_hold
+ vctrl above_preset vbn vcc vddl vss pump

* sampler on the mux output
* The sampler is crossed onto the mux output's falling edge, half a period
* after the replaced one, because its clock path puts the decision about
* 214 ps after the reference, beyond the rising edge and the trim's reach.
xsamp n1n n1p ref_p ref_n strim5 strim4 strim3 strim2 strim1 strim0 early vbn vcc vddl vss sampler

* output buffer on stage 3
xout n3p n3n clk_out_p clk_out_n vbn vcc vss out_buf

* wire loads between blocks
* Routes across the core are taken as 0.1 fF/um. The ring and window
* nets are short because those blocks abut; the reference and the PFD
* nets cross the core.
xw_vbn vbn vss cparasitic C=40f
xw_vbm vbm vss cparasitic C=15f
xw_vbx vbx vss cparasitic C=15f
xw_vctrl vctrl vss cparasitic C=10f
xw_n1p n1p vss cparasitic C=3f
xw_n1n n1n vss cparasitic C=3f
xw_n2p n2p vss cparasitic C=3f
xw_n2n n2n vss cparasitic C=3f
xw_n3p n3p vss cparasitic C=3f
xw_n3n n3n vss cparasitic C=3f
xw_clk_p clk_p vss cparasitic C=4f
xw_clk_n clk_n vss cparasitic C=4f
xw_div_p div_p vss cparasitic C=4f
xw_div_n div_n vss cparasitic C=4f
xw_div_cmos div_cmos vss cparasitic C=3f
xw_pulse pulse vss cparasitic C=8f
xw_sel_p sel_p vss cparasitic C=4f
xw_sel_n sel_n vss cparasitic C=4f
xw_gate_p gate_p vss cparasitic C=6f
xw_gate_n gate_n vss cparasitic C=6f
xw_rgate_p rgate_p vss cparasitic C=6f
xw_rgate_n rgate_n vss cparasitic C=6f
xw_arm arm vss cparasitic C=8f
xw_ref_p ref_p vss cparasitic C=10f
xw_ref_n ref_n vss cparasitic C=10f
xw_ref_in ref_in vss cparasitic C=10f
xw_ref_cmos ref_cmos vss cparasitic C=5f
xw_ring_cmos ring_cmos vss cparasitic C=5f
xw_up up vss cparasitic C=5f
xw_dn dn vss cparasitic C=5f
xw_out_p clk_out_p vss cparasitic C=10f
xw_out_n clk_out_n vss cparasitic C=10f
.ends nipsy_core
