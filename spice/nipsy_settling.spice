* nipsy_settling: the core with behavioural oscillator and dividers

* The oscillator (ring and mux) and the dividers (ilfd and counter) are
* behavioural, fitted by the loop bench at its corner through the .param
* values osc_* , ilfd_* and count_*. sel_gen's divided-rate half,
* sel_retime, is behavioural with its tt timing (its own defaults); the
* ring-rate half, sel_gen, stays on transistors. Every other block is the
* core's own transistor cell on the same nets and wire loads. The sampler takes part
* only on suppressed cycles, which this run has none of, so it is left out
* and early is held low.
* The behavioural ilfd has no injector gates, so tap_buf's outputs carry only
* sel_gen's inputs and the wire loads here, lighter than in the core.
.subckt nipsy_settling ref_in clk_out_p clk_out_n
+ band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0
+ strim5 strim4 strim3 strim2 strim1 strim0
+ preset6 preset5 preset4 preset3 preset2 preset1 preset0
+ ratio1 ratio0 swallow delay1 delay0 suppress loop_hold div_reset
+ early ref_first in_window above_preset pulse vcc vddl vss

* bias
xbias vbn vcc vss bias_beta

* ring with its mux
xring vctrl ref_p ref_n sel_p sel_n n1p n1n n2p n2n n3p n3n vcc vss osc_beh
+ fa={osc_fa} fb={osc_fb} fc={osc_fc} v0={osc_v0} tau={osc_tau} scale={osc_scale} amp={osc_amp}
+ voff={osc_voff} vsw={osc_vsw} split={osc_split} skew={osc_skew} vsel={osc_vsel}

* tap buffer on the mux's ring input, then the dividers
xtap n3p n3n clk_p clk_n vbn vcc vss tap_buf
xilfd clk_p clk_n div_p div_n vcc vss ilfd_beh tdelay={ilfd_tdelay} voff={ilfd_voff} vsw={ilfd_vsw}
+ tedge={ilfd_tedge}
xconv div_p div_n div_cmos vbn vcc vddl vss cml2cmos
xcount div_cmos pulse vddl vss counter_beh modulus=10 tdelay={count_tdelay} tedge={count_tedge}
+ vth={count_vth}

* window, PFD gate, its replica and the arm pulse
xretime pulse div_p div_n clk_p clk_n delay1 delay0 suppress sel_l4_p sel_l4_n sel_vref
+ sel_l3_p sel_l3_n sel_l5_p sel_arm_p sel_arm_n sel_sup arm vbn vcc vddl vss sel_retime_beh
xsel n3n n3p ref_p ref_n sel_l3_p sel_l3_n sel_l5_p sel_arm_p sel_arm_n sel_sup
+ sel_p sel_n gate_p gate_n rgate_p rgate_n in_window sel_l4_p sel_l4_n sel_vref vbn vcc vddl vss sel_gen

* reference and the PFD inputs
xref ref_in rgate_p rgate_n gate_p gate_n ref_p ref_n ref_cmos ring_cmos vbn vcc vddl vss ref_buf

* PFD and pump
xpfd ref_cmos ring_cmos arm up dn ref_first vddl vss pfd
xpump up dn trim5 trim4 trim3 trim2 trim1 trim0
+ preset6 preset5 preset4 preset3 preset2 preset1 preset0 loop_hold
+ vctrl above_preset vbn vcc vddl vss pump

* no sampler
rearly early vss 1e6

* output buffer on stage 3
xout n3p n3n clk_out_p clk_out_n vbn vcc vss out_buf

* wire loads between blocks, as in nipsy_core
xw_vbn vbn vss cparasitic C=40f
xw_vctrl vctrl vss cparasitic C=10f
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
.ends nipsy_settling
