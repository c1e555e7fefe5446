* Behavioural sel_retime

* Delays run from the crossing of the port that launches them (clk_p/clk_n,
* div_p/div_n or pulse) to the output's crossing, at mid-swing for CML and
* at half vddl for CMOS. The defaults are fitted at tt to benches/sel_gen.py
* on transistors. Delays and levels are the means of that run's crossings and
* the medians of its settled levels, and th4 is where a swept l4 step stops
* being taken by H4 a clock period early. The input loads, tl5 and the arm
* delays were then trimmed until the behavioural run's window, gate and arm
* edges agreed with the transistor run's. vref and vbn are ports only.
.subckt sel_retime_beh pulse div_p div_n clk_p clk_n delay1 delay0 suppress l4_p l4_n vref
+ l3_p l3_n l5_p arm_p arm_n sup arm vbn vcc vddl vss
+ tck=23.5p tdiv=51p tlatch=25p tl3=88.5p tl5=52.4p th4=21p tor=43p
+ tarm_rise=301.4p tarm_fall=271.4p tsup=230p
+ tedge=40p tedge_l5=100p tedge_cmos=100p voff=0.004 vsw=0.296 rout=3k cout=20f
+ cclk=6.5f cdiv=5f cl4=4.6f

* load the inputs as the cell's bases and routes do
Cclk_p clk_p vss {cclk}
Cclk_n clk_n vss {cclk}
Cdiv_p div_p vss {cdiv}
Cdiv_n div_n vss {cdiv}
Cl4_p l4_p vss {cl4}
Cl4_n l4_n vss {cl4}

* Sense CML pairs at their crossing and CMOS inputs at half vddl. A bridge
* sees a crossing at the next time step, up to one step late; the clock is
* sensed directly, as the ilfd's is, because a sharpened clock node made
* the solver step finely at every clock crossing and nearly doubled the
* settling run's steps. The sel_gen bench's window, gate and arm edges lie
* within 2.4 ps of the transistor cell's at tt, most within 1 ps.
Bmid mid vss V = 0.5*v(vddl, vss)
acml [%vd(clk_p clk_n) %vd(div_p div_n) %vd(l4_p l4_n)] [clk dv l4] sense
acmos [%vd(pulse mid) %vd(delay1 mid) %vd(delay0 mid) %vd(suppress mid)] [pl d1 d0 sp] sense
.model sense adc_bridge(in_low=0 in_high=0 rise_delay=0.1p fall_delay=0.1p)

* The chain latches run on the clock followers' delay. L3 and L5, whose
* outputs start to move before their followers cross, are timed from clk.
afollow clk ck follower
.model follower d_buffer(rise_delay={tck} fall_delay={tck})
ack ck ckb inverter
aclk clk clkb inverter

* retime the pulse on div_p rising
aretime pl dv null null r null divided
.model divided d_dff(clk_delay={tdiv} set_delay=0.1p reset_delay=0.1p rise_delay=0.1p fall_delay=0.1p ic=0)

* hold suppress from the pulse edge
asup sp pl null null held null counted
.model counted d_dff(clk_delay={tsup - tedge_cmos/2} set_delay=0.1p reset_delay=0.1p rise_delay=0.1p
+ fall_delay=0.1p ic=0)

* decode the delay: s3 for delay 0, s2 for delay 1
ad0 d0 d0b inverter
as3 [d1 d0] s3 nor2
as2 [d1 d0b] s2 nor2
as3b s3 s3b inverter
as2b s2 s2b inverter
.model inverter d_inverter(rise_delay=0.1p fall_delay=0.1p)
.model nor2 d_nor(rise_delay=0.1p fall_delay=0.1p)

* full-rate chain: L latches are open while clk is low, H latches while it is high
al0 r ckb null null l0 null chain
ah0 l0 ck null null h0 null chain
al1 h0 ckb null null l1 null chain
ah1 l1 ck null null h1 null chain
aa2 [s2 h0] a2 and2
ab2 [s2b h1] b2 and2
ao2 [a2 b2] m2 or2
al2 m2 ckb null null l2 null chain
ah2 l2 ck null null h2 null chain
aa3 [s3 h0] a3 and2
ab3 [s3b h2] b3 and2
ao3 [a3 b3] m3 or2
al3 m3 clkb null null l3 null window
.model chain d_dlatch(data_delay={tlatch} enable_delay={tlatch} set_delay=0.1p reset_delay=0.1p
+ rise_delay=0.1p fall_delay=0.1p ic=0)
.model window d_dlatch(data_delay={tl3 - tedge/2 - 0.69*rout*cout} enable_delay={tl3 - tedge/2 - 0.69*rout*cout}
+ set_delay=0.1p reset_delay=0.1p rise_delay=0.1p fall_delay=0.1p ic=0)
.model and2 d_and(rise_delay=0.1p fall_delay=0.1p)
.model or2 d_or(rise_delay=0.1p fall_delay=0.1p)

* L4 moves l4 close to the clock's fall. H4 takes it in that phase only when
* it crosses th4 ahead of clk, so l4 is held back by th4 behind the chain's
* clock.
asetup l4 l4_late setup
.model setup d_buffer(rise_delay={tck + th4} fall_delay={tck + th4})
ah4 l4_late ck null null h4 null chain
al5 h4 clkb null null l5 null close
.model close d_dlatch(data_delay={tl5 - tedge_l5/2} enable_delay={tl5 - tedge_l5/2}
+ set_delay=0.1p reset_delay=0.1p rise_delay=0.1p fall_delay=0.1p ic=0)

* Arm rises with L0, which crosses as L3 does, and falls with L5. tor is the
* OR's delay after the latch crossings, and both CMOS delays are counted from
* the clock's fall that opens L0 or L5.
aarm [l0 h0 l3 l5] armed or4
.model or4 d_or(rise_delay={tl3 + tor - tedge/2 - tck - tlatch} fall_delay={tor + tedge_l5/2 - tedge/2})
aarm_cmos [l0 h0 l3 l5] armed_cmos or4_cmos
.model or4_cmos d_or(rise_delay={tarm_rise - tck - tlatch - tedge_cmos/2}
+ fall_delay={tarm_fall - tl5 + tedge_l5/2 - tedge_cmos/2})

* convert to analog
adac [l3 armed] [q3 qa] cml
.model cml dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={tedge} t_fall={tedge})
adac_l5 [l5] [q5] cml_l5
.model cml_l5 dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={tedge_l5} t_fall={tedge_l5})
adac_cmos [armed_cmos held] [qc qs] cmos
.model cmos dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={tedge_cmos} t_fall={tedge_cmos})

* Drive CML outputs at the cell's levels and CMOS outputs on vddl. l3 is
* driven through L3's own load and node capacitance, so that H3's kick as it
* opens on a half-settled l3 reaches l3 as it does on transistors.
Bl3_p l3_ps vss V = v(vcc, vss) - {voff} - {vsw}*(1 - v(q3))
Bl3_n l3_ns vss V = v(vcc, vss) - {voff} - {vsw}*v(q3)
Rl3_p l3_ps l3_p {rout}
Rl3_n l3_ns l3_n {rout}
Cl3_p l3_p vss {cout}
Cl3_n l3_n vss {cout}
Bl5_p l5_p vss V = v(vcc, vss) - {voff} - {vsw}*(1 - v(q5))
Barm_p arm_p vss V = v(vcc, vss) - {voff} - {vsw}*(1 - v(qa))
Barm_n arm_n vss V = v(vcc, vss) - {voff} - {vsw}*v(qa)
Barm arm vss V = v(vddl, vss)*v(qc)
Bsup sup vss V = v(vddl, vss)*v(qs)
.ends sel_retime_beh
