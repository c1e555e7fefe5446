* Behavioural reference buffer

.subckt ref_buf_beh ref_in gate_p gate_n ref_p ref_n ref_cmos ring_cmos vcc vddl vss
+ tstage=55.5p

.param cx=1p tclamp=0.1p vsw=0.3 vw=0.02 gain=3

* The reference passes one stage of the ring's own kind, so its CML edge has
* the shape of a ring edge and the mux and the PFD treat both alike.
Bx 0 x I = {cx}*(tanh((v(ref_in, vss) - 0.5*v(vddl, vss))/{vw})/{tstage} - (max(v(x) - 1, 0) + min(v(x) + 1, 0))/{tclamp})
Cx x 0 {cx} ic=-1
Rx x 0 1e9
Bp ref_p vss V = v(vcc, vss) - {vsw/2} + {vsw/2}*tanh({gain}*v(x))
Bn ref_n vss V = v(vcc, vss) - {vsw/2} - {vsw/2}*tanh({gain}*v(x))

* convert reference and gate alike
Brc ref_cmos vss V = v(vddl, vss)*0.5*(1 + tanh(v(ref_p, ref_n)/{vw}))
Bgc ring_cmos vss V = v(vddl, vss)*0.5*(1 + tanh(v(gate_p, gate_n)/{vw}))
.ends ref_buf_beh
