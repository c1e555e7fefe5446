* tspc_div counting at its divided rate
* signoff supplies the models, corner and cells; benches/counter.py runs it by hand
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/netlist/tspc_div.spice

* ratio 0, 1 or 2 divides by 8, 9 or 10; over raises the clock by that many percent
.param vddl=1.2
.param ratio=1
.param over=0

vddl vddl 0 {vddl}
vss vss 0 0

* divided clock through cml2cmos's output stage, from edges of about 15 % of the period
* (a pulse source stalls ngspice where its edge lands on a whole number of periods)
bsrc src 0 v={vddl/2}*(1+tanh(2.5*sin(2*pi*(8+ratio)*1e8*(1+over/100)*time)))
xdrv1 dn src vddl vss sg13g2_inv_1
xdrv4 clk dn vddl vss sg13g2_inv_4
xw_dn dn vss cparasitic C=2f
xw_clk clk vss cparasitic C=13f

* ratio code
vratio1 ratio1 0 {ratio == 2 ? vddl : 0}
vratio0 ratio0 0 {ratio == 1 ? vddl : 0}

* reset held over six clocks, swallow rising halfway through the fourth count
vreset reset 0 pwl(0 {vddl} {6.6/((8+ratio)*1e8*(1+over/100))} {vddl}
+ {6.6/((8+ratio)*1e8*(1+over/100)) + 50p} 0)
vswallow swallow 0 pwl(0 0 {(6.4+4.5*(8+ratio))/((8+ratio)*1e8*(1+over/100))} 0
+ {(6.4+4.5*(8+ratio))/((8+ratio)*1e8*(1+over/100)) + 50p} {vddl})

xcount clk ratio1 ratio0 swallow reset pulse vddl vss tspc_div

* pulse load: wire and sel_retime's inverter, pair gate and flop clock
xw_pulse pulse vss cparasitic C=8f
xload1 pulse_b pulse vddl vss sg13g2_inv_1
xload2 vss pulse vss vss sg13_hv_nmos w=20u l=0.45u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xload3 sup sup_b pulse vss vddl vddl vss sg13g2_dfrbp_1

* TSPC nodes float while their clock holds both sides off
.options method=trap rshunt=1e9
.tran 1p {(10+7*(8+ratio))/((8+ratio)*1e8*(1+over/100))} 0 10p

* pulse edges and the first clock edge after the release
.meas tran tclk param='1/((8+ratio)*1e8*(1+over/100))'
.meas tran edge1 when v(clk)='vddl/2' rise=1 td={6.6/((8+ratio)*1e8*(1+over/100))}
.meas tran p1 when v(pulse)='vddl/2' rise=1
.meas tran p2 when v(pulse)='vddl/2' rise=2
.meas tran p3 when v(pulse)='vddl/2' rise=3
.meas tran p4 when v(pulse)='vddl/2' rise=4
.meas tran p5 when v(pulse)='vddl/2' rise=5
.meas tran p6 when v(pulse)='vddl/2' rise=6
.meas tran p7 when v(pulse)='vddl/2' rise=7
.meas tran p1_fall when v(pulse)='vddl/2' fall=1
.meas tran held_max max v(pulse) from=0.2n to={6.6/((8+ratio)*1e8*(1+over/100))}

* clocks a count, the fifth count being the one after the swallow
.meas tran count1 param='floor((p2-p1)/tclk+0.5)'
.meas tran count2 param='floor((p3-p2)/tclk+0.5)'
.meas tran count3 param='floor((p4-p3)/tclk+0.5)'
.meas tran count4 param='floor((p5-p4)/tclk+0.5)'
.meas tran count5 param='floor((p6-p5)/tclk+0.5)'
.meas tran count6 param='floor((p7-p6)/tclk+0.5)'
.meas tran first_count param='floor((p1-edge1)/tclk)+1'
.meas tran width param='(p1_fall-p1)/tclk'

* figures
.meas tran modulus_error param='floor(max(max(max(abs(count1-8-ratio),abs(count2-8-ratio)),max(abs(count3-8-ratio),abs(count4-8-ratio))),abs(count6-8-ratio))+0.5)'
.meas tran swallow_error param='floor(abs(count5-7-ratio)+0.5)'
.meas tran reset_error param='floor(abs(first_count-8-ratio)+0.5)+(held_max > vddl/2 ? 1 : 0)+(abs(width-1) > 0.2 ? 1 : 0)'

.end
