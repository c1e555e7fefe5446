* Behavioural ring

.subckt ring_beh vctrl ref_p ref_n sel_p sel_n n1p n1n n2p n2n n3p n3n vcc vss
+ f0=3g kv=0.5g v0=1.2 tmux=55.6p

.param cx=1p tclamp=0.1p vsw=0.3 vw=0.02 gain=3

* A stage starts its ramp only once its input has crossed, and the input's
* smooth crossing adds a lag. Each ramp is shortened by the lag its driver
* causes, so every stage delay is exact.
.param lagk={0.6931*vw/(vsw*gain)}

* set stage delays: tmux for stage 1, the rest of the half period for 2 and 3
Bf fghz 0 V = min(max({f0} + {kv}*(v(vctrl) - {v0}), {0.5*f0}), {1.5*f0})*1e-9
Bt t23 0 V = (500/v(fghz) - {tmux*1e12})*0.5

* set ramp times in ps
Bw1 w1 0 V = {tmux*1e12} - {lagk}*v(w3)
Bw2 w2 0 V = v(t23) - {lagk}*v(w1)
Bw3 w3 0 V = v(t23) - {lagk}*v(w2)

* pick the reference while sel is high, else the inverted stage 3 output
Bs s 0 V = 0.5*(1 + tanh(v(sel_p, sel_n)/0.03))
Bm m 0 V = v(s)*v(ref_p, ref_n) + (1 - v(s))*v(n3n, n3p)

* Each stage's state x ramps towards the sign of its input and is clamped
* at -1 and +1. Its output crosses when x crosses zero, so a reference edge
* passed by the mux restarts the ring's phase from that edge.
B1 0 x1 I = {cx}*(1e12*tanh(v(m)/{vw})/v(w1) - (max(v(x1) - 1, 0) + min(v(x1) + 1, 0))/{tclamp})
C1 x1 0 {cx} ic=1
R1 x1 0 1e9
B2 0 x2 I = {cx}*(1e12*tanh(v(n1p, n1n)/{vw})/v(w2) - (max(v(x2) - 1, 0) + min(v(x2) + 1, 0))/{tclamp})
C2 x2 0 {cx} ic=1
R2 x2 0 1e9
B3 0 x3 I = {cx}*(1e12*tanh(v(n2p, n2n)/{vw})/v(w3) - (max(v(x3) - 1, 0) + min(v(x3) + 1, 0))/{tclamp})
C3 x3 0 {cx} ic=1
R3 x3 0 1e9

* drive CML outputs
B1p n1p vss V = v(vcc, vss) - {vsw/2} + {vsw/2}*tanh({gain}*v(x1))
B1n n1n vss V = v(vcc, vss) - {vsw/2} - {vsw/2}*tanh({gain}*v(x1))
B2p n2p vss V = v(vcc, vss) - {vsw/2} + {vsw/2}*tanh({gain}*v(x2))
B2n n2n vss V = v(vcc, vss) - {vsw/2} - {vsw/2}*tanh({gain}*v(x2))
B3p n3p vss V = v(vcc, vss) - {vsw/2} + {vsw/2}*tanh({gain}*v(x3))
B3n n3n vss V = v(vcc, vss) - {vsw/2} - {vsw/2}*tanh({gain}*v(x3))
.ends ring_beh
