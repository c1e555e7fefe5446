* Behavioural charge pump

.subckt pump_beh up dn vctrl vddl vss icp=300u itrim=0 cload=2p vstart=1.2

* source on up, sink on dn, trim current positive into vctrl
Bp vss vctrl I = {icp}*(v(up, vss) - v(dn, vss))/v(vddl, vss) + {itrim}

* hold on the loop capacitor
Cl vctrl vss {cload} ic={vstart}
Rl vctrl vss 1e12
.ends pump_beh
