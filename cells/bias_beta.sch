v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_beta: swing-regulated tail bias} -100 -300 0 0 0.6 0.6 {}
C {devices/opin.sym} -100 -200 0 0 {name=p155 lab=vbn}
C {devices/iopin.sym} -100 -170 0 0 {name=p156 lab=vcc}
C {devices/iopin.sym} -100 -140 0 0 {name=p157 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1
l=2u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
as=2.72p
ad=1.52p
ps=17.36u
pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 30 0 1 {name=p1 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} -20 0 0 0 {name=p2 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p3 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 20 0 0 1 {name=p4 sig_type=std_logic lab=vcc}
T {core mirror: long for CLM} 60 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2
l=2u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
as=2.72p
ad=1.52p
ps=17.36u
pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 30 0 1 {name=p5 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 280 0 0 0 {name=p6 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 320 -30 0 1 {name=p7 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 320 0 0 1 {name=p8 sig_type=std_logic lab=vcc}
T {matches its pair} 360 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=M3
l=2u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
as=2.72p
ad=1.52p
ps=17.36u
pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 220 0 1 {name=p9 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} -20 250 0 0 {name=p10 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 20 280 0 1 {name=p11 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 20 250 0 1 {name=p12 sig_type=std_logic lab=vss}
T {equal Vgs pair: holds cb at ca; the diode sits on the low-impedance side so the loop gain stays under one} 60 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 250 0 0 {name=M4
l=2u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
as=2.72p
ad=1.52p
ps=17.36u
pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 220 0 1 {name=p13 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 280 250 0 0 {name=p14 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 320 280 0 1 {name=p15 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 320 250 0 1 {name=p16 sig_type=std_logic lab=vss}
T {matches its pair} 360 200 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 500 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 20 470 0 1 {name=p17 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} -20 500 0 0 {name=p18 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 20 530 0 1 {name=p19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=p20 sig_type=std_logic lab=vss}
T {Nx=1} 60 450 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 300 600 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=8}
C {devices/lab_pin.sym} 320 570 0 1 {name=p21 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 280 600 0 0 {name=p22 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 320 630 0 1 {name=p23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 600 0 1 {name=p24 sig_type=std_logic lab=vss}
T {Nx=8: dVbe = Vt ln 8} 360 550 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 300 450 0 0 {name=R1
w=0.5e-6
l=17.2429e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 300 420 0 0 {name=p25 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 300 480 0 0 {name=p26 sig_type=std_logic lab=qb}
T {9 kohm: dVbe share of the core current} 360 400 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -150 500 0 0 {name=R2
w=0.5e-6
l=102.8737e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -150 470 0 0 {name=p27 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} -150 530 0 0 {name=p28 sig_type=std_logic lab=vss}
T {53 kohm: Vbe share, its ratio to R1 zeroes the drift of I*R} -90 450 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 450 500 0 0 {name=R3
w=0.5e-6
l=102.8737e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 450 470 0 0 {name=p29 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 450 530 0 0 {name=p30 sig_type=std_logic lab=vss}
T {matches its pair} 510 450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=M5
l=20u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 30 0 1 {name=p31 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 680 0 0 0 {name=p32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -30 0 1 {name=p33 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 720 0 0 1 {name=p34 sig_type=std_logic lab=vcc}
T {weak pull-up} 760 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 700 250 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=8}
C {devices/lab_pin.sym} 720 220 0 1 {name=p35 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 680 250 0 0 {name=p36 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 720 280 0 1 {name=p37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 250 0 1 {name=p38 sig_type=std_logic lab=vss}
T {Q1's Vbe present pulls su low; off in the zero and the R2-only states; Nx=8 ends the kick soon after the core is up} 760 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 250 0 0 {name=M6
l=1u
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
C {devices/lab_pin.sym} 970 220 0 1 {name=p39 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 930 250 0 0 {name=p40 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 970 280 0 1 {name=p41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 970 250 0 1 {name=p42 sig_type=std_logic lab=vss}
T {start-up kick: 2u/1u, wider overshoots pg} 1010 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M7
l=2u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
as=2.72p
ad=1.52p
ps=17.36u
pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 30 0 1 {name=p43 sig_type=std_logic lab=md}
C {devices/lab_pin.sym} 1180 0 0 0 {name=p44 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=p45 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1220 0 0 1 {name=p46 sig_type=std_logic lab=vcc}
T {copy of the core current} 1260 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 250 0 0 {name=M8
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 220 0 1 {name=p47 sig_type=std_logic lab=md}
C {devices/lab_pin.sym} 1180 250 0 0 {name=p48 sig_type=std_logic lab=md}
C {devices/lab_pin.sym} 1220 280 0 1 {name=p49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 250 0 1 {name=p50 sig_type=std_logic lab=vss}
T {sink mirror} 1260 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 250 0 0 {name=M9
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1520 220 0 1 {name=p51 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 1480 250 0 0 {name=p52 sig_type=std_logic lab=md}
C {devices/lab_pin.sym} 1520 280 0 1 {name=p53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 250 0 1 {name=p54 sig_type=std_logic lab=vss}
T {matches its pair} 1560 200 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1500 -100 0 0 {name=R4
w=0.5e-6
l=34.9e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1500 -130 0 0 {name=p55 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1500 -70 0 0 {name=p56 sig_type=std_logic lab=vs}
T {18.1 kohm: 350 mV at the settled core current, trimmed with M18 at M15's density} 1560 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1900 -150 0 0 {name=R5
w=1e-6
l=1.66e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1900 -180 0 0 {name=p57 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1900 -120 0 0 {name=p58 sig_type=std_logic lab=rr1}
T {six ring loads in series} 1960 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2020 -150 0 0 {name=R6
w=1e-6
l=1.66e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2020 -180 0 0 {name=p59 sig_type=std_logic lab=rr1}
C {devices/lab_pin.sym} 2020 -120 0 0 {name=p60 sig_type=std_logic lab=rr2}
T {ring load} 2080 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2140 -150 0 0 {name=R7
w=1e-6
l=1.66e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2140 -180 0 0 {name=p61 sig_type=std_logic lab=rr2}
C {devices/lab_pin.sym} 2140 -120 0 0 {name=p62 sig_type=std_logic lab=rr3}
T {ring load} 2200 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2260 -150 0 0 {name=R8
w=1e-6
l=1.66e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2260 -180 0 0 {name=p63 sig_type=std_logic lab=rr3}
C {devices/lab_pin.sym} 2260 -120 0 0 {name=p64 sig_type=std_logic lab=rr4}
T {ring load} 2320 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2380 -150 0 0 {name=R9
w=1e-6
l=1.66e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2380 -180 0 0 {name=p65 sig_type=std_logic lab=rr4}
C {devices/lab_pin.sym} 2380 -120 0 0 {name=p66 sig_type=std_logic lab=rr5}
T {ring load} 2440 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2500 -150 0 0 {name=R10
w=1e-6
l=1.66e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2500 -180 0 0 {name=p67 sig_type=std_logic lab=rr5}
C {devices/lab_pin.sym} 2500 -120 0 0 {name=p68 sig_type=std_logic lab=vr}
T {ring load} 2560 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 2100 100 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 2120 70 0 1 {name=p69 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 2080 100 0 0 {name=p70 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2120 130 0 1 {name=p71 sig_type=std_logic lab=re}
C {devices/lab_pin.sym} 2120 100 0 1 {name=p72 sig_type=std_logic lab=vss}
T {on-side switch: puts the tail at a ring tail's Vds} 2160 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 350 0 0 {name=M10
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
C {devices/lab_pin.sym} 2120 320 0 1 {name=p73 sig_type=std_logic lab=re}
C {devices/lab_pin.sym} 2080 350 0 0 {name=p74 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2120 380 0 1 {name=p75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 350 0 1 {name=p76 sig_type=std_logic lab=vss}
T {unit tail under regulation} 2160 300 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 2300 -300 0 0 {name=Q5
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 2320 -330 0 1 {name=p77 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=p78 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 2320 -270 0 1 {name=p79 sig_type=std_logic lab=fs}
C {devices/lab_pin.sym} 2320 -300 0 1 {name=p80 sig_type=std_logic lab=vss}
T {followers: drop the inputs a Vbe so the pair stays saturated} 2360 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 3500 -300 0 0 {name=Q6
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 3520 -330 0 1 {name=p81 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 3480 -300 0 0 {name=p82 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 3520 -270 0 1 {name=p83 sig_type=std_logic lab=fr}
C {devices/lab_pin.sym} 3520 -300 0 1 {name=p84 sig_type=std_logic lab=vss}
T {matches its pair} 3560 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 -150 0 0 {name=M11
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2300 -180 0 1 {name=p85 sig_type=std_logic lab=fs}
C {devices/lab_pin.sym} 2260 -150 0 0 {name=p86 sig_type=std_logic lab=md}
C {devices/lab_pin.sym} 2300 -120 0 1 {name=p87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 -150 0 1 {name=p88 sig_type=std_logic lab=vss}
T {one core current} 2340 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 -150 0 0 {name=M12
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3500 -180 0 1 {name=p89 sig_type=std_logic lab=fr}
C {devices/lab_pin.sym} 3460 -150 0 0 {name=p90 sig_type=std_logic lab=md}
C {devices/lab_pin.sym} 3500 -120 0 1 {name=p91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3500 -150 0 1 {name=p92 sig_type=std_logic lab=vss}
T {matches its pair} 3540 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 250 0 0 {name=M13
l=1u
w=4u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2620 220 0 1 {name=p93 sig_type=std_logic lab=aa}
C {devices/lab_pin.sym} 2580 250 0 0 {name=p94 sig_type=std_logic lab=fs}
C {devices/lab_pin.sym} 2620 280 0 1 {name=p95 sig_type=std_logic lab=at}
C {devices/lab_pin.sym} 2620 250 0 1 {name=p96 sig_type=std_logic lab=vss}
T {input pair: m=4 for the loop bandwidth} 2660 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 250 0 0 {name=M14
l=1u
w=4u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2920 220 0 1 {name=p97 sig_type=std_logic lab=ao}
C {devices/lab_pin.sym} 2880 250 0 0 {name=p98 sig_type=std_logic lab=fr}
C {devices/lab_pin.sym} 2920 280 0 1 {name=p99 sig_type=std_logic lab=at}
C {devices/lab_pin.sym} 2920 250 0 1 {name=p100 sig_type=std_logic lab=vss}
T {matches its pair} 2960 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 0 0 0 {name=M15
l=1u
w=4u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=X
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2620 30 0 1 {name=p101 sig_type=std_logic lab=aa}
C {devices/lab_pin.sym} 2580 0 0 0 {name=p102 sig_type=std_logic lab=aa}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=p103 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2620 0 0 1 {name=p104 sig_type=std_logic lab=vcc}
T {mirror load: same density as M18, no systematic offset} 2660 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 0 0 0 {name=M16
l=1u
w=4u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=X
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2920 30 0 1 {name=p105 sig_type=std_logic lab=ao}
C {devices/lab_pin.sym} 2880 0 0 0 {name=p106 sig_type=std_logic lab=aa}
C {devices/lab_pin.sym} 2920 -30 0 1 {name=p107 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2920 0 0 1 {name=p108 sig_type=std_logic lab=vcc}
T {matches its pair} 2960 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2750 500 0 0 {name=M17
l=2u
w=4u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2770 470 0 1 {name=p109 sig_type=std_logic lab=at}
C {devices/lab_pin.sym} 2730 500 0 0 {name=p110 sig_type=std_logic lab=md}
C {devices/lab_pin.sym} 2770 530 0 1 {name=p111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2770 500 0 1 {name=p112 sig_type=std_logic lab=vss}
T {tail: four core currents, about 72 uA, for slew on C1} 2810 450 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3100 0 0 0 {name=C1
model=cap_cmim
w=24e-6
l=24e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 3100 -30 0 0 {name=p113 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 3100 30 0 0 {name=p114 sig_type=std_logic lab=az}
T {24u square, about 0.87 pF: dominant pole of the swing loop} 3160 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 0 0 0 {name=M18
l=1u
w=48u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
as=10.92p
ad=9.12p
ps=63.64u
pd=51.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3320 30 0 1 {name=p115 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3280 0 0 0 {name=p116 sig_type=std_logic lab=ao}
C {devices/lab_pin.sym} 3320 -30 0 1 {name=p117 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 3320 0 0 1 {name=p118 sig_type=std_logic lab=vcc}
T {drives the vbn master at M15's current density} 3360 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 250 0 0 {name=M19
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
C {devices/lab_pin.sym} 3320 220 0 1 {name=p119 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3280 250 0 0 {name=p120 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3320 280 0 1 {name=p121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 250 0 1 {name=p122 sig_type=std_logic lab=vss}
T {vbn master: one full unit, so M18 carries the unit current} 3360 200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3600 0 0 0 {name=C2
model=cparasitic
spiceprefix=X
C=3f}
C {devices/lab_pin.sym} 3600 -30 0 0 {name=p123 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 3600 30 0 0 {name=p124 sig_type=std_logic lab=vss}
T {3f wire estimate} 3660 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3700 0 0 0 {name=C3
model=cparasitic
spiceprefix=X
C=3f}
C {devices/lab_pin.sym} 3700 -30 0 0 {name=p125 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 3700 30 0 0 {name=p126 sig_type=std_logic lab=vss}
T {3f wire estimate} 3760 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3800 0 0 0 {name=C4
model=cparasitic
spiceprefix=X
C=2f}
C {devices/lab_pin.sym} 3800 -30 0 0 {name=p127 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 3800 30 0 0 {name=p128 sig_type=std_logic lab=vss}
T {2f wire estimate} 3860 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3900 0 0 0 {name=C5
model=cparasitic
spiceprefix=X
C=2f}
C {devices/lab_pin.sym} 3900 -30 0 0 {name=p129 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 3900 30 0 0 {name=p130 sig_type=std_logic lab=vss}
T {2f wire estimate} 3960 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4000 0 0 0 {name=C6
model=cparasitic
spiceprefix=X
C=2f}
C {devices/lab_pin.sym} 4000 -30 0 0 {name=p131 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 4000 30 0 0 {name=p132 sig_type=std_logic lab=vss}
T {2f wire estimate} 4060 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4100 0 0 0 {name=C7
model=cparasitic
spiceprefix=X
C=1f}
C {devices/lab_pin.sym} 4100 -30 0 0 {name=p133 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 4100 30 0 0 {name=p134 sig_type=std_logic lab=vss}
T {1f wire estimate} 4160 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4200 0 0 0 {name=C8
model=cparasitic
spiceprefix=X
C=5f}
C {devices/lab_pin.sym} 4200 -30 0 0 {name=p135 sig_type=std_logic lab=md}
C {devices/lab_pin.sym} 4200 30 0 0 {name=p136 sig_type=std_logic lab=vss}
T {5f wire estimate} 4260 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3600 200 0 0 {name=C9
model=cparasitic
spiceprefix=X
C=5f}
C {devices/lab_pin.sym} 3600 170 0 0 {name=p137 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 3600 230 0 0 {name=p138 sig_type=std_logic lab=vss}
T {5f wire estimate} 3660 150 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3700 200 0 0 {name=C10
model=cparasitic
spiceprefix=X
C=5f}
C {devices/lab_pin.sym} 3700 170 0 0 {name=p139 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 3700 230 0 0 {name=p140 sig_type=std_logic lab=vss}
T {5f wire estimate} 3760 150 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3800 200 0 0 {name=C11
model=cparasitic
spiceprefix=X
C=2f}
C {devices/lab_pin.sym} 3800 170 0 0 {name=p141 sig_type=std_logic lab=re}
C {devices/lab_pin.sym} 3800 230 0 0 {name=p142 sig_type=std_logic lab=vss}
T {2f wire estimate} 3860 150 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3900 200 0 0 {name=C12
model=cparasitic
spiceprefix=X
C=2f}
C {devices/lab_pin.sym} 3900 170 0 0 {name=p143 sig_type=std_logic lab=aa}
C {devices/lab_pin.sym} 3900 230 0 0 {name=p144 sig_type=std_logic lab=vss}
T {2f wire estimate} 3960 150 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4000 200 0 0 {name=C13
model=cparasitic
spiceprefix=X
C=3f}
C {devices/lab_pin.sym} 4000 170 0 0 {name=p145 sig_type=std_logic lab=ao}
C {devices/lab_pin.sym} 4000 230 0 0 {name=p146 sig_type=std_logic lab=vss}
T {3f wire estimate} 4060 150 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4100 200 0 0 {name=C14
model=cparasitic
spiceprefix=X
C=2f}
C {devices/lab_pin.sym} 4100 170 0 0 {name=p147 sig_type=std_logic lab=at}
C {devices/lab_pin.sym} 4100 230 0 0 {name=p148 sig_type=std_logic lab=vss}
T {2f wire estimate} 4160 150 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4200 200 0 0 {name=C15
model=cparasitic
spiceprefix=X
C=20f}
C {devices/lab_pin.sym} 4200 170 0 0 {name=p149 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 4200 230 0 0 {name=p150 sig_type=std_logic lab=vss}
T {20f wire estimate} 4260 150 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3600 400 0 0 {name=C16
model=cparasitic
spiceprefix=X
C=2f}
C {devices/lab_pin.sym} 3600 370 0 0 {name=p151 sig_type=std_logic lab=fs}
C {devices/lab_pin.sym} 3600 430 0 0 {name=p152 sig_type=std_logic lab=vss}
T {2f wire estimate} 3660 350 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3700 400 0 0 {name=C17
model=cparasitic
spiceprefix=X
C=2f}
C {devices/lab_pin.sym} 3700 370 0 0 {name=p153 sig_type=std_logic lab=fr}
C {devices/lab_pin.sym} 3700 430 0 0 {name=p154 sig_type=std_logic lab=vss}
T {2f wire estimate} 3760 350 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 850 -100 0 0 {name=C18
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 850 -130 0 0 {name=p158 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 850 -70 0 0 {name=p159 sig_type=std_logic lab=su}
T {kick cap: 5u square lifts su with the supply ramp; larger overshoots pg} 910 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3100 150 0 0 {name=R11
w=0.5e-6
l=12e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 3100 120 0 0 {name=p160 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 3100 180 0 0 {name=p161 sig_type=std_logic lab=ao}
T {7.4 kohm: zero that keeps the loop stable on 1.3 to 4 pF of tails} 3160 100 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3800 400 0 0 {name=C19
model=cparasitic
spiceprefix=X
C=3f}
C {devices/lab_pin.sym} 3800 370 0 0 {name=p162 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 3800 430 0 0 {name=p163 sig_type=std_logic lab=vss}
T {3f wire estimate} 3860 350 0 0 0.25 0.25 {}
