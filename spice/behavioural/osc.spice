* Behavioural oscillator: ring and mux

.subckt osc_beh vctrl ref_p ref_n sel_p sel_n n1p n1n n2p n2n n3p n3n vcc vss
+ fa=3g fb=0.3g fc=0 v0=1.2 tau=2n scale=0.3 amp=0.6 voff=0.01 vsw=0.3 split=0.3 skew=0 vsel=0.05

.param cx=1p gain=3 top={voff + vsw/2} slope={gain/(vsw/2)} out={vsw/(2*amp)}
.param tfast={max(split, 0.05)} tslow={1 - max(split, 0.05)} tref={5e-12 + max(skew, 0)} tring={5e-12 + max(-skew, 0)}

* Each stage is a fast lag on its limited input, limited again, then a slow lag, as a CML stage
* switches its tail and then charges its loads. The slow lag alone would remember how long an
* output was held, so split sets the fast lag's share of the stage time constant to give the
* mux's replaced edge the core's memory. scale (the stage time constant times the rate) and amp
* (the states' amplitude, which sets the swing) are set by the bench from short runs of this ring
* alone, and split and skew (the reference path's lag less the ring path's) from a reference sweep.

* follow vctrl through the tail split's lag, inside the ladder's span
Bv vin 0 V = min(max(v(vctrl, vss), 0.4), 2.0)
Bl 0 vlag I = ({cx})*(v(vin) - v(vlag))/({tau})
Cl vlag 0 {cx}
Rl vlag 0 1e9

* stage time constants in ps from the fitted rate in GHz
Bf fghz 0 V = max(({fa}) + ({fb})*(v(vlag) - ({v0})) + ({fc})*(v(vlag) - ({v0}))*(v(vlag) - ({v0})), 0.3*({fa}))*1e-9
Bt ts 0 V = ({scale})*1000/v(fghz)

* mux inputs, each limited by its own pair, and the window's tail split between them
* Both input lags are at least 5 ps, so that neither is stiff at the loop's time step.
Brl 0 rl I = ({cx})*(tanh(({slope})*v(ref_p, ref_n)) - v(rl))/({tref})
Crl rl 0 {cx}
Rrl rl 0 1e9
Bgl 0 gl I = ({cx})*(tanh(({slope})*v(n3n, n3p)) - v(gl))/({tring})
Cgl gl 0 {cx}
Rgl gl 0 1e9
Bs s 0 V = 0.5*(1 + tanh(v(sel_p, sel_n)/({vsel})))
Bm m 0 V = v(s)*v(rl) + (1 - v(s))*v(gl)

* stage 1, the mux
Ba1 0 y1 I = ({cx})*1e12*(v(m) - v(y1))/(({tfast})*v(ts))
Ca1 y1 0 {cx} ic=1
Ra1 y1 0 1e9
B1 0 x1 I = ({cx})*1e12*(tanh(3*v(y1)) - v(x1))/(({tslow})*v(ts))
C1 x1 0 {cx} ic=0.5
R1 x1 0 1e9

* stages 2 and 3
Ba2 0 y2 I = ({cx})*1e12*(tanh(({slope})*v(n1p, n1n)) - v(y2))/(({tfast})*v(ts))
Ca2 y2 0 {cx} ic=-1
Ra2 y2 0 1e9
B2 0 x2 I = ({cx})*1e12*(tanh(3*v(y2)) - v(x2))/(({tslow})*v(ts))
C2 x2 0 {cx} ic=-0.5
R2 x2 0 1e9
Ba3 0 y3 I = ({cx})*1e12*(tanh(({slope})*v(n2p, n2n)) - v(y3))/(({tfast})*v(ts))
Ca3 y3 0 {cx} ic=0
Ra3 y3 0 1e9
B3 0 x3 I = ({cx})*1e12*(tanh(3*v(y3)) - v(x3))/(({tslow})*v(ts))
C3 x3 0 {cx} ic=0
R3 x3 0 1e9

* drive CML outputs at the ring's own levels
B1p n1p vss V = v(vcc, vss) - ({top}) + ({out})*v(x1)
B1n n1n vss V = v(vcc, vss) - ({top}) - ({out})*v(x1)
B2p n2p vss V = v(vcc, vss) - ({top}) + ({out})*v(x2)
B2n n2n vss V = v(vcc, vss) - ({top}) - ({out})*v(x2)
B3p n3p vss V = v(vcc, vss) - ({top}) + ({out})*v(x3)
B3n n3n vss V = v(vcc, vss) - ({top}) - ({out})*v(x3)
.ends osc_beh
