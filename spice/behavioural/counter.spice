* Behavioural counter

.subckt counter_beh clk pulse vddl vss modulus=10 tdelay=200p tedge=30p vth=0.6

* count rising clock edges
aclk [%v(clk)] [ck] sense
.model sense adc_bridge(in_low={vth} in_high={vth} rise_delay=0.1p fall_delay=0.1p)
acount ck count divide
.model divide d_fdiv(div_factor={modulus} high_cycles=1 i_count=0 rise_delay={tdelay} fall_delay={tdelay})

* drive the pulse at the counter's own edge rate
adac [count] [q] level
.model level dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={tedge} t_fall={tedge})
Bp pulse vss V = v(vddl, vss)*v(q)
.ends counter_beh
