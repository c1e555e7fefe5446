v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {osc_mux: ring stage 1 with reference path} -100 -300 0 0 0.6 0.6 {}
C {devices/ipin.sym} -100 -200 0 0 {name=p69 lab=ring_p}
C {devices/ipin.sym} -100 -170 0 0 {name=p70 lab=ring_n}
C {devices/ipin.sym} -100 -140 0 0 {name=p71 lab=ref_p}
C {devices/ipin.sym} -100 -110 0 0 {name=p72 lab=ref_n}
C {devices/ipin.sym} -100 -80 0 0 {name=p73 lab=sel_p}
C {devices/ipin.sym} -100 -50 0 0 {name=p74 lab=sel_n}
C {devices/ipin.sym} -100 -20 0 0 {name=p75 lab=vbm}
C {devices/ipin.sym} -100 10 0 0 {name=p76 lab=vbx}
C {devices/opin.sym} -100 40 0 0 {name=p77 lab=out_p}
C {devices/opin.sym} -100 70 0 0 {name=p78 lab=out_n}
C {devices/iopin.sym} -100 100 0 0 {name=p79 lab=vcc}
C {devices/iopin.sym} -100 130 0 0 {name=p80 lab=vss}
C {sg13g2_pr/rppd.sym} 100 -300 0 0 {name=R1
w=1e-6
l=1.66e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 100 -330 0 0 {name=p1 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 100 -270 0 0 {name=p2 sig_type=std_logic lab=out_p}
T {500 ohm: 0.7 mA gives 350 mV} 160 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 500 -300 0 0 {name=R2
w=1e-6
l=1.66e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 500 -330 0 0 {name=p3 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 500 -270 0 0 {name=p4 sig_type=std_logic lab=out_n}
T {500 ohm: 0.7 mA gives 350 mV} 560 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 120 -30 0 1 {name=p5 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 80 0 0 0 {name=p6 sig_type=std_logic lab=ring_p}
C {devices/lab_pin.sym} 120 30 0 1 {name=p7 sig_type=std_logic lab=er}
C {devices/lab_pin.sym} 120 0 0 1 {name=p8 sig_type=std_logic lab=vss}
T {ring pair} 160 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=p9 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 280 0 0 0 {name=p10 sig_type=std_logic lab=ring_n}
C {devices/lab_pin.sym} 320 30 0 1 {name=p11 sig_type=std_logic lab=er}
C {devices/lab_pin.sym} 320 0 0 1 {name=p12 sig_type=std_logic lab=vss}
T {matches its pair} 360 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 520 -30 0 1 {name=p13 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 480 0 0 0 {name=p14 sig_type=std_logic lab=ref_p}
C {devices/lab_pin.sym} 520 30 0 1 {name=p15 sig_type=std_logic lab=ef}
C {devices/lab_pin.sym} 520 0 0 1 {name=p16 sig_type=std_logic lab=vss}
T {reference pair} 560 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 720 -30 0 1 {name=p17 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 680 0 0 0 {name=p18 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 720 30 0 1 {name=p19 sig_type=std_logic lab=ef}
C {devices/lab_pin.sym} 720 0 0 1 {name=p20 sig_type=std_logic lab=vss}
T {matches its pair} 760 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q5
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 920 -30 0 1 {name=p21 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 880 0 0 0 {name=p22 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 920 30 0 1 {name=p23 sig_type=std_logic lab=ex}
C {devices/lab_pin.sym} 920 0 0 1 {name=p24 sig_type=std_logic lab=vss}
T {cross-coupled pair} 960 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1100 0 0 0 {name=Q6
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=p25 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1080 0 0 0 {name=p26 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1120 30 0 1 {name=p27 sig_type=std_logic lab=ex}
C {devices/lab_pin.sym} 1120 0 0 1 {name=p28 sig_type=std_logic lab=vss}
T {matches its pair} 1160 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 300 250 0 0 {name=Q7
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 320 220 0 1 {name=p29 sig_type=std_logic lab=er}
C {devices/lab_pin.sym} 280 250 0 0 {name=p30 sig_type=std_logic lab=sel_n}
C {devices/lab_pin.sym} 320 280 0 1 {name=p31 sig_type=std_logic lab=es}
C {devices/lab_pin.sym} 320 250 0 1 {name=p32 sig_type=std_logic lab=vss}
T {select pair: sel_p high passes the reference} 360 200 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 500 250 0 0 {name=Q8
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 520 220 0 1 {name=p33 sig_type=std_logic lab=ef}
C {devices/lab_pin.sym} 480 250 0 0 {name=p34 sig_type=std_logic lab=sel_p}
C {devices/lab_pin.sym} 520 280 0 1 {name=p35 sig_type=std_logic lab=es}
C {devices/lab_pin.sym} 520 250 0 1 {name=p36 sig_type=std_logic lab=vss}
T {matches its pair} 560 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 500 0 0 {name=M1
l=1u
w=67u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
as=14.405p
ad=12.73p
ps=83.3267u
pd=71.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 470 0 1 {name=p37 sig_type=std_logic lab=es}
C {devices/lab_pin.sym} 380 500 0 0 {name=p38 sig_type=std_logic lab=vbm}
C {devices/lab_pin.sym} 420 530 0 1 {name=p39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 500 0 1 {name=p40 sig_type=std_logic lab=vss}
T {67u: makes up for the low Vds under the select pair, and with the 55u latch tail brings the ring path to a stage delay} 460 450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 500 0 0 {name=M2
l=1u
w=55u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
as=11.825p
ad=10.45p
ps=69.3267u
pd=59.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 470 0 1 {name=p41 sig_type=std_logic lab=ex}
C {devices/lab_pin.sym} 980 500 0 0 {name=p42 sig_type=std_logic lab=vbx}
C {devices/lab_pin.sym} 1020 530 0 1 {name=p43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 500 0 1 {name=p44 sig_type=std_logic lab=vss}
T {55u: smaller latch share, see the switching tail} 1060 450 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=C1
model=cparasitic
spiceprefix=X
C=6f}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=p45 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1300 30 0 0 {name=p46 sig_type=std_logic lab=vss}
T {6f wire estimate} 1360 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=C2
model=cparasitic
spiceprefix=X
C=6f}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=p47 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1400 30 0 0 {name=p48 sig_type=std_logic lab=vss}
T {6f wire estimate} 1460 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1300 200 0 0 {name=C3
model=cparasitic
spiceprefix=X
C=3f}
C {devices/lab_pin.sym} 1300 170 0 0 {name=p49 sig_type=std_logic lab=er}
C {devices/lab_pin.sym} 1300 230 0 0 {name=p50 sig_type=std_logic lab=vss}
T {3f wire estimate} 1360 150 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1400 200 0 0 {name=C4
model=cparasitic
spiceprefix=X
C=3f}
C {devices/lab_pin.sym} 1400 170 0 0 {name=p51 sig_type=std_logic lab=ef}
C {devices/lab_pin.sym} 1400 230 0 0 {name=p52 sig_type=std_logic lab=vss}
T {3f wire estimate} 1460 150 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1300 400 0 0 {name=C5
model=cparasitic
spiceprefix=X
C=3f}
C {devices/lab_pin.sym} 1300 370 0 0 {name=p53 sig_type=std_logic lab=es}
C {devices/lab_pin.sym} 1300 430 0 0 {name=p54 sig_type=std_logic lab=vss}
T {3f wire estimate} 1360 350 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1400 400 0 0 {name=C6
model=cparasitic
spiceprefix=X
C=3f}
C {devices/lab_pin.sym} 1400 370 0 0 {name=p55 sig_type=std_logic lab=ex}
C {devices/lab_pin.sym} 1400 430 0 0 {name=p56 sig_type=std_logic lab=vss}
T {3f wire estimate} 1460 350 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=C7
model=cparasitic
spiceprefix=X
C=2f}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=p57 sig_type=std_logic lab=ring_p}
C {devices/lab_pin.sym} 1500 30 0 0 {name=p58 sig_type=std_logic lab=vss}
T {2f wire estimate} 1560 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=C8
model=cparasitic
spiceprefix=X
C=2f}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=p59 sig_type=std_logic lab=ring_n}
C {devices/lab_pin.sym} 1600 30 0 0 {name=p60 sig_type=std_logic lab=vss}
T {2f wire estimate} 1660 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 200 0 0 {name=C9
model=cparasitic
spiceprefix=X
C=5f}
C {devices/lab_pin.sym} 1500 170 0 0 {name=p61 sig_type=std_logic lab=ref_p}
C {devices/lab_pin.sym} 1500 230 0 0 {name=p62 sig_type=std_logic lab=vss}
T {5f wire estimate} 1560 150 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1600 200 0 0 {name=C10
model=cparasitic
spiceprefix=X
C=5f}
C {devices/lab_pin.sym} 1600 170 0 0 {name=p63 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 1600 230 0 0 {name=p64 sig_type=std_logic lab=vss}
T {5f wire estimate} 1660 150 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 400 0 0 {name=C11
model=cparasitic
spiceprefix=X
C=5f}
C {devices/lab_pin.sym} 1500 370 0 0 {name=p65 sig_type=std_logic lab=sel_p}
C {devices/lab_pin.sym} 1500 430 0 0 {name=p66 sig_type=std_logic lab=vss}
T {5f wire estimate} 1560 350 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1600 400 0 0 {name=C12
model=cparasitic
spiceprefix=X
C=5f}
C {devices/lab_pin.sym} 1600 370 0 0 {name=p67 sig_type=std_logic lab=sel_n}
C {devices/lab_pin.sym} 1600 430 0 0 {name=p68 sig_type=std_logic lab=vss}
T {5f wire estimate} 1660 350 0 0 0.25 0.25 {}
