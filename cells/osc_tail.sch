v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {osc_tail: ring tail split} -100 -300 0 0 0.6 0.6 {}
C {devices/ipin.sym} -100 -200 0 0 {name=p75 lab=vctrl}
C {devices/ipin.sym} -100 -170 0 0 {name=p76 lab=vbn}
C {devices/opin.sym} -100 -140 0 0 {name=p77 lab=vbm}
C {devices/opin.sym} -100 -110 0 0 {name=p78 lab=vbx}
C {devices/iopin.sym} -100 -80 0 0 {name=p79 lab=vcc}
C {devices/iopin.sym} -100 -50 0 0 {name=p80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M1
l=1u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
as=3.4p
ad=1.9p
ps=21.36u
pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 270 0 1 {name=p1 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 300 0 0 {name=p2 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 330 0 1 {name=p3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=p4 sig_type=std_logic lab=vss}
T {unit tail: one unit into the mirror} 60 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M2
l=1u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
as=3.4p
ad=1.9p
ps=21.36u
pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 30 0 1 {name=p5 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 0 0 0 {name=p6 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p7 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 20 0 0 1 {name=p8 sig_type=std_logic lab=vcc}
T {mirror input} 60 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M3
l=1u
w=4.53u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
as=1.5402p
ad=0.8607p
ps=10.42u
pd=5.29u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 30 0 1 {name=p9 sig_type=std_logic lab=vbm}
C {devices/lab_pin.sym} 280 0 0 0 {name=p10 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 320 -30 0 1 {name=p11 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 320 0 0 1 {name=p12 sig_type=std_logic lab=vcc}
T {0.45 unit to vbm, trimmed for the stage tails' higher Vds} 360 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M4
l=1u
w=5.37u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
as=1.8258p
ad=1.0203p
ps=12.1u
pd=6.13u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 30 0 1 {name=p13 sig_type=std_logic lab=vbx}
C {devices/lab_pin.sym} 580 0 0 0 {name=p14 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 620 -30 0 1 {name=p15 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 620 0 0 1 {name=p16 sig_type=std_logic lab=vcc}
T {0.54 unit to vbx, same trim} 660 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M5
l=1u
w=2.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.85p
ad=0.85p
ps=5.68u
pd=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 30 0 1 {name=p17 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 880 0 0 0 {name=p18 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 920 -30 0 1 {name=p19 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 920 0 0 1 {name=p20 sig_type=std_logic lab=vcc}
T {0.25 unit for vref} 960 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=M6
l=1u
w=1.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.612p
ad=0.612p
ps=4.28u
pd=4.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 270 0 1 {name=p21 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 880 300 0 0 {name=p22 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 920 330 0 1 {name=p23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 300 0 1 {name=p24 sig_type=std_logic lab=vss}
T {vref about 1.15 V: tuning centred near 1.2 V} 960 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=M7
l=1u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
as=3.4p
ad=1.9p
ps=21.36u
pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 270 0 1 {name=p25 sig_type=std_logic lab=vbm}
C {devices/lab_pin.sym} 280 300 0 0 {name=p26 sig_type=std_logic lab=vbm}
C {devices/lab_pin.sym} 320 330 0 1 {name=p27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 300 0 1 {name=p28 sig_type=std_logic lab=vss}
T {unit: stage tails are six of these} 360 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=M8
l=1u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
as=3.4p
ad=1.9p
ps=21.36u
pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 270 0 1 {name=p29 sig_type=std_logic lab=vbx}
C {devices/lab_pin.sym} 580 300 0 0 {name=p30 sig_type=std_logic lab=vbx}
C {devices/lab_pin.sym} 620 330 0 1 {name=p31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 300 0 1 {name=p32 sig_type=std_logic lab=vss}
T {unit: stage tails are six of these} 660 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=M9
l=1u
w=0.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.272p
ad=0.272p
ps=2.28u
pd=2.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 570 0 1 {name=p33 sig_type=std_logic lab=vbm}
C {devices/lab_pin.sym} 280 600 0 0 {name=p34 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 320 630 0 1 {name=p35 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 320 600 0 1 {name=p36 sig_type=std_logic lab=vss}
T {a fifth of the steer reaches the diodes} 360 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 600 0 0 {name=M10
l=1u
w=3.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=1.088p
ad=1.088p
ps=7.08u
pd=7.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 170 570 0 1 {name=p37 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 130 600 0 0 {name=p38 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 170 630 0 1 {name=p39 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 170 600 0 1 {name=p40 sig_type=std_logic lab=vss}
T {rest of the steer dumped: sets Kv} 210 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=M11
l=1u
w=0.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.272p
ad=0.272p
ps=2.28u
pd=2.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 570 0 1 {name=p41 sig_type=std_logic lab=vbx}
C {devices/lab_pin.sym} 580 600 0 0 {name=p42 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 620 630 0 1 {name=p43 sig_type=std_logic lab=sc}
C {devices/lab_pin.sym} 620 600 0 1 {name=p44 sig_type=std_logic lab=vss}
T {higher vctrl takes current from vbx} 660 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 600 0 0 {name=M12
l=1u
w=3.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=1.088p
ad=1.088p
ps=7.08u
pd=7.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 770 570 0 1 {name=p45 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 730 600 0 0 {name=p46 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 770 630 0 1 {name=p47 sig_type=std_logic lab=sc}
C {devices/lab_pin.sym} 770 600 0 1 {name=p48 sig_type=std_logic lab=vss}
T {matches its pair} 810 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 900 0 0 {name=M13
l=2.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 870 0 1 {name=p49 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 280 900 0 0 {name=p50 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 930 0 1 {name=p51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 900 0 1 {name=p52 sig_type=std_logic lab=vss}
T {0.08 unit: half the steered current} 360 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 900 0 0 {name=M14
l=2.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 870 0 1 {name=p53 sig_type=std_logic lab=sc}
C {devices/lab_pin.sym} 580 900 0 0 {name=p54 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 930 0 1 {name=p55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 900 0 1 {name=p56 sig_type=std_logic lab=vss}
T {0.08 unit: half the steered current} 660 850 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 450 750 0 0 {name=R1
w=0.5e-6
l=78e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 450 720 0 0 {name=p57 sig_type=std_logic lab=sc}
C {devices/lab_pin.sym} 450 780 0 0 {name=p58 sig_type=std_logic lab=sr}
T {40 kohm: spreads the steer over 0.8 to 1.8 V} 510 700 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=C1
model=cparasitic
spiceprefix=X
C=20f}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=p59 sig_type=std_logic lab=vbm}
C {devices/lab_pin.sym} 1200 30 0 0 {name=p60 sig_type=std_logic lab=vss}
T {20f wire estimate} 1260 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=C2
model=cparasitic
spiceprefix=X
C=20f}
C {devices/lab_pin.sym} 1200 170 0 0 {name=p61 sig_type=std_logic lab=vbx}
C {devices/lab_pin.sym} 1200 230 0 0 {name=p62 sig_type=std_logic lab=vss}
T {20f wire estimate} 1260 150 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=C3
model=cparasitic
spiceprefix=X
C=10f}
C {devices/lab_pin.sym} 1200 370 0 0 {name=p63 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1200 430 0 0 {name=p64 sig_type=std_logic lab=vss}
T {10f wire estimate} 1260 350 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=C4
model=cparasitic
spiceprefix=X
C=10f}
C {devices/lab_pin.sym} 1200 570 0 0 {name=p65 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1200 630 0 0 {name=p66 sig_type=std_logic lab=vss}
T {10f wire estimate} 1260 550 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=C5
model=cparasitic
spiceprefix=X
C=3f}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=p67 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1300 30 0 0 {name=p68 sig_type=std_logic lab=vss}
T {3f wire estimate} 1360 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1300 200 0 0 {name=C6
model=cparasitic
spiceprefix=X
C=2f}
C {devices/lab_pin.sym} 1300 170 0 0 {name=p69 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1300 230 0 0 {name=p70 sig_type=std_logic lab=vss}
T {2f wire estimate} 1360 150 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1300 400 0 0 {name=C7
model=cparasitic
spiceprefix=X
C=2f}
C {devices/lab_pin.sym} 1300 370 0 0 {name=p71 sig_type=std_logic lab=sc}
C {devices/lab_pin.sym} 1300 430 0 0 {name=p72 sig_type=std_logic lab=vss}
T {2f wire estimate} 1360 350 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1300 600 0 0 {name=C8
model=cparasitic
spiceprefix=X
C=2f}
C {devices/lab_pin.sym} 1300 570 0 0 {name=p73 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 1300 630 0 0 {name=p74 sig_type=std_logic lab=vss}
T {2f wire estimate} 1360 550 0 0 0.25 0.25 {}
