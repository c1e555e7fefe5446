* Behavioural PFD

.subckt pfd_beh ref_cmos ring_cmos arm up dn ref_first vddl vss treset=30p

.param cs=1p tlatch=1p tdone={treset/0.6931}

* sharpen inputs
Br r 0 V = 0.5*(1 + tanh((v(ref_cmos, vss)/v(vddl, vss) - 0.5)/0.05))
Bg g 0 V = 0.5*(1 + tanh((v(ring_cmos, vss)/v(vddl, vss) - 0.5)/0.05))
Ba a 0 V = 0.5*(1 + tanh((v(arm, vss)/v(vddl, vss) - 0.5)/0.05))

* clear while done or disarmed
Bd d 0 V = 0.5*(1 + tanh((v(xd) - 0.5)/0.05))
Bc c 0 V = 1 - v(a)*(1 - v(d))

* Latches are held on capacitors. The reference sets up and the ring sets dn.
* Both high set done after treset, and done clears up and dn and keeps them
* clear until arm falls, so each arm pulse gives one comparison.
Bu 0 xu I = {cs/tlatch}*(v(r)*(1 - v(c))*(1 - v(xu)) - v(c)*v(xu))
Cu xu 0 {cs} ic=0
Ru xu 0 1e9
Bn 0 xn I = {cs/tlatch}*(v(g)*(1 - v(c))*(1 - v(xn)) - v(c)*v(xn))
Cn xn 0 {cs} ic=0
Rn xn 0 1e9
Bdn 0 xd I = {cs/tdone}*(v(a)*(v(xu)*v(xn) + v(d) - v(xu)*v(xn)*v(d))*(1 - v(xd)) - (1 - v(a))*v(xd))
Cd xd 0 {cs} ic=0
Rd xd 0 1e9

* set ref_first on up alone, clear it on dn alone
Bf 0 xf I = {cs/tlatch}*(v(xu)*(1 - v(xn))*(1 - v(xf)) - v(xn)*(1 - v(xu))*v(xf))
Cf xf 0 {cs} ic=0
Rf xf 0 1e9

* drive CMOS outputs
Bup up vss V = v(vddl, vss)*0.5*(1 + tanh((v(xu) - 0.5)/0.05))
Bdo dn vss V = v(vddl, vss)*0.5*(1 + tanh((v(xn) - 0.5)/0.05))
Bfo ref_first vss V = v(vddl, vss)*0.5*(1 + tanh((v(xf) - 0.5)/0.05))
.ends pfd_beh
