* Behavioural divide-by-3

.subckt ilfd_beh inj_p inj_n out_p out_n vcc vss tdelay=100p voff=0.9 vsw=0.3 tedge=40p

* sense the injection's crossings
aclk [%vd(inj_p inj_n)] [ck] sense
aclkb [%vd(inj_n inj_p)] [ckb] sense
.model sense adc_bridge(in_low=0 in_high=0 rise_delay=0.1p fall_delay=0.1p)

* Divide the rising edges by 3, then stretch the one-cycle pulse by half a
* cycle with a flop on the falling edges, so the output has the locked
* ring's even duty.
adiv ck first divide
.model divide d_fdiv(div_factor=3 high_cycles=1 i_count=0 rise_delay=0.1p fall_delay=0.1p)
ahalf first ckb null null second null half
.model half d_dff(clk_delay=0.1p set_delay=0.1p reset_delay=0.1p rise_delay=0.1p fall_delay=0.1p)
aor [first second] whole either
.model either d_or(rise_delay=0.1p fall_delay=0.1p)

* delay to the ilfd's own output phase
adel whole late lag
.model lag d_buffer(rise_delay={tdelay} fall_delay={tdelay})
adac [late] [q] level
.model level dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={tedge} t_fall={tedge})

* drive CML outputs at the ilfd's own levels
Bp out_p vss V = v(vcc, vss) - {voff} - {vsw}*(1 - v(q))
Bn out_n vss V = v(vcc, vss) - {voff} - {vsw}*v(q)
.ends ilfd_beh
