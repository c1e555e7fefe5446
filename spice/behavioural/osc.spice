* Behavioural oscillator: ring and mux

.subckt osc_beh vctrl ref_p ref_n sel_p sel_n n1p n1n n2p n2n n3p n3n vcc vss
+ fa=3g fb=0.3g fc=0 v0=1.2 tau=2n scale=0.3 amp=0.6 voff=0.01 vsw=0.3

.param cx=1p gain=3 top={voff + vsw/2} slope={gain/(vsw/2)} out={vsw/(2*amp)}

* Each stage is a first-order lag towards the limited sign of its input, as
* a CML stage is, so its waveforms stay smooth and the period does not
* depend on where the time steps fall. Three equal stages run at a period
* of a fixed multiple of the stage time constant, and scale (the stage time
* constant times the rate) and amp (the states' amplitude, which sets the
* swing) are set by the bench from short runs of this ring alone.

* follow vctrl through the tail split's lag, inside the ladder's span
Bv vin 0 V = min(max(v(vctrl, vss), 0.4), 2.0)
Bl 0 vlag I = ({cx})*(v(vin) - v(vlag))/({tau})
Cl vlag 0 {cx}
Rl vlag 0 1e9

* stage time constant in ps from the fitted rate in GHz
Bf fghz 0 V = max(({fa}) + ({fb})*(v(vlag) - ({v0})) + ({fc})*(v(vlag) - ({v0}))*(v(vlag) - ({v0})), 0.3*({fa}))*1e-9
Bt ts 0 V = ({scale})*1000/v(fghz)

* pick the reference while sel is high, else the inverted stage 3 output
Bs s 0 V = 0.5*(1 + tanh(v(sel_p, sel_n)/0.03))
Bm m 0 V = v(s)*v(ref_p, ref_n) + (1 - v(s))*v(n3n, n3p)

* stage states, each between -1 and +1
B1 0 x1 I = ({cx})*1e12*(tanh(({slope})*v(m)) - v(x1))/v(ts)
C1 x1 0 {cx} ic=0.5
R1 x1 0 1e9
B2 0 x2 I = ({cx})*1e12*(tanh(({slope})*v(n1p, n1n)) - v(x2))/v(ts)
C2 x2 0 {cx} ic=-0.5
R2 x2 0 1e9
B3 0 x3 I = ({cx})*1e12*(tanh(({slope})*v(n2p, n2n)) - v(x3))/v(ts)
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
