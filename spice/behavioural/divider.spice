* Behavioural divider and select

.subckt divider_beh ring_p ring_n sel_p sel_n gate_p gate_n pulse vcc vddl vss
+ tquarter=83.3p

* Connect ring_p/ring_n to the mux's ring input phase (n3n, n3p). Its rising
* edge is the edge that a replacement removes.
aclk [%vd(ring_p ring_n)] [ck] tologic
aclkb [%vd(ring_n ring_p)] [ckb] tologic
.model tologic adc_bridge(in_low=0 in_high=0 rise_delay=0.1p fall_delay=0.1p)

* divide by 3 and by 10
adiv3 ck div3 div3
.model div3 d_fdiv(div_factor=3 high_cycles=1 i_count=0 rise_delay=1p fall_delay=1p)
adiv10 div3 pls div10
.model div10 d_fdiv(div_factor=10 high_cycles=1 i_count=0 rise_delay=1p fall_delay=1p)

* Enables change 30 ps after a ring edge, once the ring node has moved far
* enough that the analog gate stays below its threshold.
aw1 pls ckb null null w1 w1b fullrate
aw2 w1 ckb null null w2 w2b fullrate
ag1 pls ck null null g1 g1b fullrate
ag2 g1 ck null null g2 g2b fullrate
.model fullrate d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=0.1p fall_delay=0.1p)

* cut one-period enables
aenw [w1 w2b] enw and2
aeng [g1 g2b] eng and2
.model and2 d_and(rise_delay=0.1p fall_delay=0.1p)

* open the window a quarter period either side of the ring edge
aph ckb ph quarter
.model quarter d_buffer(rise_delay={tquarter} fall_delay={tquarter})
awin [enw ph] win and2

* convert to analog
adac [win enw eng pls] [aw ea eb ap] toanalog
.model toanalog dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=5p t_fall=5p)

* drive the mux's select pair
Bsp sel_p vss V = v(vcc, vss) - 1.15 + 0.3*v(aw)
Bsn sel_n vss V = v(vcc, vss) - 0.85 - 0.3*v(aw)

* The gate copies the ring phase's rising edge while the window enable is
* high and its next rising edge, inverted, while the gate enable is high, so
* both gate edges are the ring's own analog edges.
Bh h 0 V = 0.5 + 0.5*v(ring_p, ring_n)/0.3
Bg g 0 V = v(ea)*v(h) + v(eb)*(1 - v(h))
Bgp gate_p vss V = v(vcc, vss) - 0.3 + 0.3*v(g)
Bgn gate_n vss V = v(vcc, vss) - 0.3*v(g)

* drive the counter pulse
Bpl pulse vss V = v(vddl, vss)*v(ap)
.ends divider_beh
