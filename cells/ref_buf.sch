v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref_buf: reference to CML, PFD inputs to CMOS} -200 -500 0 0 0.6 0.6 {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=ref_in}
C {devices/ipin.sym} -300 -370 0 0 {name=p12 lab=rgate_p}
C {devices/ipin.sym} -300 -340 0 0 {name=p13 lab=rgate_n}
C {devices/ipin.sym} -200 -370 0 0 {name=p2 lab=gate_p}
C {devices/ipin.sym} -200 -340 0 0 {name=p3 lab=gate_n}
C {devices/opin.sym} -200 -310 0 0 {name=p4 lab=ref_p}
C {devices/opin.sym} -200 -280 0 0 {name=p5 lab=ref_n}
C {devices/opin.sym} -200 -250 0 0 {name=p6 lab=ref_cmos}
C {devices/opin.sym} -200 -220 0 0 {name=p7 lab=ring_cmos}
C {devices/ipin.sym} -200 -190 0 0 {name=p8 lab=vbn}
C {devices/iopin.sym} -200 -160 0 0 {name=p9 lab=vcc}
C {devices/iopin.sym} -200 -130 0 0 {name=p10 lab=vddl}
C {devices/iopin.sym} -200 -100 0 0 {name=p11 lab=vss}
T {input buffers} 0 -60 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 100 50 0 0 {name=x1 VDD=vddl VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 60 50 0 0 {name=l1 sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} 140 50 0 1 {name=l2 sig_type=std_logic lab=ra}
T {x4 drives the divider's speed-up capacitor} 60 100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 400 50 0 0 {name=x2 VDD=vddl VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 360 50 0 0 {name=l3 sig_type=std_logic lab=ra}
C {devices/lab_pin.sym} 440 50 0 1 {name=l4 sig_type=std_logic lab=rb}
T {true and complement for the two dividers} 360 100 0 0 0.2 0.2 {}
T {CMOS to CML, resistive level shift} 0 400 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 100 510 0 0 {name=R5
w=0.5u
l=193u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 100 480 0 0 {name=l5 sig_type=std_logic lab=sh_p}
C {devices/lab_pin.sym} 100 540 0 0 {name=l6 sig_type=std_logic lab=rb}
T {98k: with 40k, 0.29 of the 1.2 V swing, 0.35 V} 60 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 510 0 0 {name=R6
w=0.5u
l=193u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 400 480 0 0 {name=l9 sig_type=std_logic lab=sh_n}
C {devices/lab_pin.sym} 400 540 0 0 {name=l10 sig_type=std_logic lab=ra}
T {matches R5} 360 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 510 0 0 {name=C1 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 480 0 0 {name=l13 sig_type=std_logic lab=sh_p}
C {devices/lab_pin.sym} 700 540 0 0 {name=l14 sig_type=std_logic lab=rb}
T {20 fF, over-compensates the divider: a fast step that settles in about 1 ns} 660 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 510 0 0 {name=C2 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 480 0 0 {name=l7 sig_type=std_logic lab=sh_n}
C {devices/lab_pin.sym} 1600 540 0 0 {name=l8 sig_type=std_logic lab=ra}
T {matches C1} 1560 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 510 0 0 {name=R1
w=0.5u
l=78.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1000 480 0 0 {name=l17 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1000 540 0 0 {name=l18 sig_type=std_logic lab=sh_p}
T {40k: high level vcc - 0.38 V, 18 uA at most} 960 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 510 0 0 {name=R2
w=0.5u
l=78.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1300 480 0 0 {name=l19 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1300 540 0 0 {name=l20 sig_type=std_logic lab=sh_n}
T {matches R1} 1260 560 0 0 0.2 0.2 {}
T {reference drivers} 0 860 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 100 970 0 0 {name=R3
w=1u
l=3.619u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 100 940 0 0 {name=l21 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 100 1000 0 0 {name=l22 sig_type=std_logic lab=ref_p}
T {1k: 300 uA gives 300 mV} 60 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 970 0 0 {name=R4
w=1u
l=3.619u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 400 940 0 0 {name=l23 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 400 1000 0 0 {name=l24 sig_type=std_logic lab=ref_n}
T {1k: 300 uA gives 300 mV} 360 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 970 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 720 940 0 1 {name=l25 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 680 970 0 0 {name=l26 sig_type=std_logic lab=sh_p}
C {devices/lab_pin.sym} 720 1000 0 1 {name=l27 sig_type=std_logic lab=dr_e}
C {devices/lab_pin.sym} 720 970 0 1 {name=l28 sig_type=std_logic lab=vss}
T {Nx=1: drives the mux, sampler and sel_gen} 660 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 970 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1020 940 0 1 {name=l29 sig_type=std_logic lab=ref_p}
C {devices/lab_pin.sym} 980 970 0 0 {name=l30 sig_type=std_logic lab=sh_n}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l31 sig_type=std_logic lab=dr_e}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l32 sig_type=std_logic lab=vss}
T {matches Q1} 960 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 970 0 0 {name=M4
l=1u
w=30u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
as=7.2p
ad=5.7p
ps=42.88u
pd=32.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1320 940 0 1 {name=l33 sig_type=std_logic lab=dr_e}
C {devices/lab_pin.sym} 1280 970 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1320 1000 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 970 0 1 {name=l36 sig_type=std_logic lab=vss}
T {3 units: 300 mV in 1k} 1260 1020 0 0 0.2 0.2 {}
T {CML to CMOS, reference} 0 1660 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 100 1770 0 0 {name=Q5
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 120 1740 0 1 {name=l53 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 80 1770 0 0 {name=l54 sig_type=std_logic lab=rgate_p}
C {devices/lab_pin.sym} 120 1800 0 1 {name=l55 sig_type=std_logic lab=cr_e1p}
C {devices/lab_pin.sym} 120 1770 0 1 {name=l56 sig_type=std_logic lab=vss}
T {follower over a diode: gates near 0.7 V} 60 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1770 0 0 {name=C3 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1740 0 0 {name=l57 sig_type=std_logic lab=rgate_p}
C {devices/lab_pin.sym} 400 1800 0 0 {name=l58 sig_type=std_logic lab=cr_gp}
T {20 fF: the falling gate follows the input, not the sink} 360 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 1770 0 0 {name=Q6
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 720 1740 0 1 {name=l61 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 680 1770 0 0 {name=l62 sig_type=std_logic lab=rgate_n}
C {devices/lab_pin.sym} 720 1800 0 1 {name=l63 sig_type=std_logic lab=cr_e1n}
C {devices/lab_pin.sym} 720 1770 0 1 {name=l64 sig_type=std_logic lab=vss}
T {matches Q5} 660 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1770 0 0 {name=C4 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1740 0 0 {name=l65 sig_type=std_logic lab=rgate_n}
C {devices/lab_pin.sym} 1000 1800 0 0 {name=l66 sig_type=std_logic lab=cr_gn}
T {matches C3} 960 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 1770 0 0 {name=Q7
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1320 1740 0 1 {name=l69 sig_type=std_logic lab=cr_e1p}
C {devices/lab_pin.sym} 1280 1770 0 0 {name=l70 sig_type=std_logic lab=cr_e1p}
C {devices/lab_pin.sym} 1320 1800 0 1 {name=l71 sig_type=std_logic lab=cr_gp}
C {devices/lab_pin.sym} 1320 1770 0 1 {name=l72 sig_type=std_logic lab=vss}
T {diode: a second Vbe on the follower's current} 1260 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1770 0 0 {name=M8
l=1u
w=1.25u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.425p
ad=0.425p
ps=3.18u
pd=3.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 1740 0 1 {name=l73 sig_type=std_logic lab=cr_gp}
C {devices/lab_pin.sym} 1580 1770 0 0 {name=l74 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l76 sig_type=std_logic lab=vss}
T {eighth unit, 17 uA: holds the level, C3 moves it} 1560 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1900 1770 0 0 {name=Q8
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1920 1740 0 1 {name=l77 sig_type=std_logic lab=cr_e1n}
C {devices/lab_pin.sym} 1880 1770 0 0 {name=l78 sig_type=std_logic lab=cr_e1n}
C {devices/lab_pin.sym} 1920 1800 0 1 {name=l79 sig_type=std_logic lab=cr_gn}
C {devices/lab_pin.sym} 1920 1770 0 1 {name=l80 sig_type=std_logic lab=vss}
T {matches Q7} 1860 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1770 0 0 {name=M9
l=1u
w=1.25u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.425p
ad=0.425p
ps=3.18u
pd=3.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2220 1740 0 1 {name=l81 sig_type=std_logic lab=cr_gn}
C {devices/lab_pin.sym} 2180 1770 0 0 {name=l82 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2220 1800 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 1770 0 1 {name=l84 sig_type=std_logic lab=vss}
T {matches M8} 2160 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2110 0 0 {name=M10
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 120 2080 0 1 {name=l85 sig_type=std_logic lab=cr_y}
C {devices/lab_pin.sym} 80 2110 0 0 {name=l86 sig_type=std_logic lab=cr_gp}
C {devices/lab_pin.sym} 120 2140 0 1 {name=l87 sig_type=std_logic lab=cr_cs}
C {devices/lab_pin.sym} 120 2110 0 1 {name=l88 sig_type=std_logic lab=vss}
T {thin-oxide pair, gates under 1.2 V: w=2u for one unit} 60 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2110 0 0 {name=M11
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 2080 0 1 {name=l89 sig_type=std_logic lab=cr_dd}
C {devices/lab_pin.sym} 380 2110 0 0 {name=l90 sig_type=std_logic lab=cr_gn}
C {devices/lab_pin.sym} 420 2140 0 1 {name=l91 sig_type=std_logic lab=cr_cs}
C {devices/lab_pin.sym} 420 2110 0 1 {name=l92 sig_type=std_logic lab=vss}
T {matches M10} 360 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2110 0 0 {name=M12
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
C {devices/lab_pin.sym} 720 2080 0 1 {name=l93 sig_type=std_logic lab=cr_cs}
C {devices/lab_pin.sym} 680 2110 0 0 {name=l94 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 720 2140 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 2110 0 1 {name=l96 sig_type=std_logic lab=vss}
T {1 unit: less slows y past the 60 ps allowed} 660 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2110 0 0 {name=M13
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 2140 0 1 {name=l97 sig_type=std_logic lab=cr_dd}
C {devices/lab_pin.sym} 980 2110 0 0 {name=l98 sig_type=std_logic lab=cr_dd}
C {devices/lab_pin.sym} 1020 2080 0 1 {name=l99 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 1020 2110 0 1 {name=l100 sig_type=std_logic lab=vddl}
T {mirror load on vddl, w=1u for one unit} 960 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2110 0 0 {name=M14
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1320 2140 0 1 {name=l101 sig_type=std_logic lab=cr_y}
C {devices/lab_pin.sym} 1280 2110 0 0 {name=l102 sig_type=std_logic lab=cr_dd}
C {devices/lab_pin.sym} 1320 2080 0 1 {name=l103 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 1320 2110 0 1 {name=l104 sig_type=std_logic lab=vddl}
T {matches M13} 1260 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2110 0 0 {name=M24
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 2140 0 1 {name=l223 sig_type=std_logic lab=ref_cmos}
C {devices/lab_pin.sym} 1580 2110 0 0 {name=l224 sig_type=std_logic lab=cr_y}
C {devices/lab_pin.sym} 1620 2080 0 1 {name=l225 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 1620 2110 0 1 {name=l226 sig_type=std_logic lab=vddl}
T {skewed to trip at 0.66 V: rises early as y falls; drives the PFD flop clock} 1560 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 2110 0 0 {name=M25
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1920 2080 0 1 {name=l227 sig_type=std_logic lab=ref_cmos}
C {devices/lab_pin.sym} 1880 2110 0 0 {name=l228 sig_type=std_logic lab=cr_y}
C {devices/lab_pin.sym} 1920 2140 0 1 {name=l229 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 2110 0 1 {name=l230 sig_type=std_logic lab=vss}
T {0.5u: the falling edge has the whole pulse} 1860 2160 0 0 0.2 0.2 {}
T {CML to CMOS, PFD gate} 0 2460 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 100 2570 0 0 {name=Q9
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 120 2540 0 1 {name=l107 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 80 2570 0 0 {name=l108 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 120 2600 0 1 {name=l109 sig_type=std_logic lab=cg_e1p}
C {devices/lab_pin.sym} 120 2570 0 1 {name=l110 sig_type=std_logic lab=vss}
T {matches Q5} 60 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 2570 0 0 {name=C5 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 2540 0 0 {name=l111 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 400 2600 0 0 {name=l112 sig_type=std_logic lab=cg_gp}
T {matches C3} 360 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 2570 0 0 {name=Q10
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 720 2540 0 1 {name=l115 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 680 2570 0 0 {name=l116 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 720 2600 0 1 {name=l117 sig_type=std_logic lab=cg_e1n}
C {devices/lab_pin.sym} 720 2570 0 1 {name=l118 sig_type=std_logic lab=vss}
T {matches Q9} 660 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 2570 0 0 {name=C6 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2540 0 0 {name=l119 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1000 2600 0 0 {name=l120 sig_type=std_logic lab=cg_gn}
T {matches C3} 960 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 2570 0 0 {name=Q11
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1320 2540 0 1 {name=l123 sig_type=std_logic lab=cg_e1p}
C {devices/lab_pin.sym} 1280 2570 0 0 {name=l124 sig_type=std_logic lab=cg_e1p}
C {devices/lab_pin.sym} 1320 2600 0 1 {name=l125 sig_type=std_logic lab=cg_gp}
C {devices/lab_pin.sym} 1320 2570 0 1 {name=l126 sig_type=std_logic lab=vss}
T {matches Q7} 1260 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2570 0 0 {name=M17
l=1u
w=1.25u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.425p
ad=0.425p
ps=3.18u
pd=3.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 2540 0 1 {name=l127 sig_type=std_logic lab=cg_gp}
C {devices/lab_pin.sym} 1580 2570 0 0 {name=l128 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1620 2600 0 1 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 2570 0 1 {name=l130 sig_type=std_logic lab=vss}
T {matches M8} 1560 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1900 2570 0 0 {name=Q12
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1920 2540 0 1 {name=l131 sig_type=std_logic lab=cg_e1n}
C {devices/lab_pin.sym} 1880 2570 0 0 {name=l132 sig_type=std_logic lab=cg_e1n}
C {devices/lab_pin.sym} 1920 2600 0 1 {name=l133 sig_type=std_logic lab=cg_gn}
C {devices/lab_pin.sym} 1920 2570 0 1 {name=l134 sig_type=std_logic lab=vss}
T {matches Q7} 1860 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 2570 0 0 {name=M18
l=1u
w=1.25u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.425p
ad=0.425p
ps=3.18u
pd=3.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2220 2540 0 1 {name=l135 sig_type=std_logic lab=cg_gn}
C {devices/lab_pin.sym} 2180 2570 0 0 {name=l136 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2220 2600 0 1 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 2570 0 1 {name=l138 sig_type=std_logic lab=vss}
T {matches M8} 2160 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2910 0 0 {name=M19
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 120 2880 0 1 {name=l139 sig_type=std_logic lab=cg_y}
C {devices/lab_pin.sym} 80 2910 0 0 {name=l140 sig_type=std_logic lab=cg_gp}
C {devices/lab_pin.sym} 120 2940 0 1 {name=l141 sig_type=std_logic lab=cg_cs}
C {devices/lab_pin.sym} 120 2910 0 1 {name=l142 sig_type=std_logic lab=vss}
T {matches M10} 60 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2910 0 0 {name=M20
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 2880 0 1 {name=l143 sig_type=std_logic lab=cg_dd}
C {devices/lab_pin.sym} 380 2910 0 0 {name=l144 sig_type=std_logic lab=cg_gn}
C {devices/lab_pin.sym} 420 2940 0 1 {name=l145 sig_type=std_logic lab=cg_cs}
C {devices/lab_pin.sym} 420 2910 0 1 {name=l146 sig_type=std_logic lab=vss}
T {matches M19} 360 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2910 0 0 {name=M21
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
C {devices/lab_pin.sym} 720 2880 0 1 {name=l147 sig_type=std_logic lab=cg_cs}
C {devices/lab_pin.sym} 680 2910 0 0 {name=l148 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 720 2940 0 1 {name=l149 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 2910 0 1 {name=l150 sig_type=std_logic lab=vss}
T {matches M12} 660 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2910 0 0 {name=M22
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 2940 0 1 {name=l151 sig_type=std_logic lab=cg_dd}
C {devices/lab_pin.sym} 980 2910 0 0 {name=l152 sig_type=std_logic lab=cg_dd}
C {devices/lab_pin.sym} 1020 2880 0 1 {name=l153 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 1020 2910 0 1 {name=l154 sig_type=std_logic lab=vddl}
T {matches M13} 960 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2910 0 0 {name=M23
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1320 2940 0 1 {name=l155 sig_type=std_logic lab=cg_y}
C {devices/lab_pin.sym} 1280 2910 0 0 {name=l156 sig_type=std_logic lab=cg_dd}
C {devices/lab_pin.sym} 1320 2880 0 1 {name=l157 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 1320 2910 0 1 {name=l158 sig_type=std_logic lab=vddl}
T {matches M22} 1260 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2910 0 0 {name=M26
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 2940 0 1 {name=l159 sig_type=std_logic lab=ring_cmos}
C {devices/lab_pin.sym} 1580 2910 0 0 {name=l160 sig_type=std_logic lab=cg_y}
C {devices/lab_pin.sym} 1620 2880 0 1 {name=l231 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 1620 2910 0 1 {name=l232 sig_type=std_logic lab=vddl}
T {matches M24} 1560 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 2910 0 0 {name=M27
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1920 2880 0 1 {name=l233 sig_type=std_logic lab=ring_cmos}
C {devices/lab_pin.sym} 1880 2910 0 0 {name=l234 sig_type=std_logic lab=cg_y}
C {devices/lab_pin.sym} 1920 2940 0 1 {name=l235 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 2910 0 1 {name=l236 sig_type=std_logic lab=vss}
T {matches M25} 1860 2960 0 0 0.2 0.2 {}
T {wire loads} 0 3260 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 100 3370 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 100 3340 0 0 {name=l161 sig_type=std_logic lab=cg_cs}
C {devices/lab_pin.sym} 100 3400 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 3370 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 260 3340 0 0 {name=l163 sig_type=std_logic lab=cg_dd}
C {devices/lab_pin.sym} 260 3400 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 3370 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 420 3340 0 0 {name=l165 sig_type=std_logic lab=cg_e1n}
C {devices/lab_pin.sym} 420 3400 0 0 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 580 3370 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 580 3340 0 0 {name=l167 sig_type=std_logic lab=cg_e1p}
C {devices/lab_pin.sym} 580 3400 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 740 3370 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 740 3340 0 0 {name=l169 sig_type=std_logic lab=cg_gn}
C {devices/lab_pin.sym} 740 3400 0 0 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 3370 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 900 3340 0 0 {name=l171 sig_type=std_logic lab=cg_gp}
C {devices/lab_pin.sym} 900 3400 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1060 3370 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1060 3340 0 0 {name=l173 sig_type=std_logic lab=cg_y}
C {devices/lab_pin.sym} 1060 3400 0 0 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1220 3370 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1220 3340 0 0 {name=l175 sig_type=std_logic lab=cr_cs}
C {devices/lab_pin.sym} 1220 3400 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1380 3370 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1380 3340 0 0 {name=l177 sig_type=std_logic lab=cr_dd}
C {devices/lab_pin.sym} 1380 3400 0 0 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 3370 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1540 3340 0 0 {name=l179 sig_type=std_logic lab=cr_e1n}
C {devices/lab_pin.sym} 1540 3400 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 3370 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1700 3340 0 0 {name=l181 sig_type=std_logic lab=cr_e1p}
C {devices/lab_pin.sym} 1700 3400 0 0 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1860 3370 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1860 3340 0 0 {name=l183 sig_type=std_logic lab=cr_gn}
C {devices/lab_pin.sym} 1860 3400 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 3530 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 100 3500 0 0 {name=l185 sig_type=std_logic lab=cr_gp}
C {devices/lab_pin.sym} 100 3560 0 0 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 3530 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 260 3500 0 0 {name=l187 sig_type=std_logic lab=cr_y}
C {devices/lab_pin.sym} 260 3560 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 3530 0 0 {name=CW15 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 420 3500 0 0 {name=l189 sig_type=std_logic lab=dr_e}
C {devices/lab_pin.sym} 420 3560 0 0 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 580 3530 0 0 {name=CW16 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 580 3500 0 0 {name=l191 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 580 3560 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 740 3530 0 0 {name=CW17 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 740 3500 0 0 {name=l193 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 740 3560 0 0 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1060 3530 0 0 {name=CW19 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1060 3500 0 0 {name=l197 sig_type=std_logic lab=ra}
C {devices/lab_pin.sym} 1060 3560 0 0 {name=l198 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1220 3530 0 0 {name=CW20 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1220 3500 0 0 {name=l199 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1220 3560 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1380 3530 0 0 {name=CW21 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1380 3500 0 0 {name=l201 sig_type=std_logic lab=ref_cmos}
C {devices/lab_pin.sym} 1380 3560 0 0 {name=l202 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 3530 0 0 {name=CW22 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1540 3500 0 0 {name=l203 sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} 1540 3560 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 3530 0 0 {name=CW23 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1700 3500 0 0 {name=l205 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 1700 3560 0 0 {name=l206 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1860 3530 0 0 {name=CW24 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1860 3500 0 0 {name=l207 sig_type=std_logic lab=ref_p}
C {devices/lab_pin.sym} 1860 3560 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 3690 0 0 {name=CW25 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 100 3660 0 0 {name=l209 sig_type=std_logic lab=ring_cmos}
C {devices/lab_pin.sym} 100 3720 0 0 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 3690 0 0 {name=CW26 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 260 3660 0 0 {name=l211 sig_type=std_logic lab=rgate_n}
C {devices/lab_pin.sym} 260 3720 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 3690 0 0 {name=CW27 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 420 3660 0 0 {name=l213 sig_type=std_logic lab=rgate_p}
C {devices/lab_pin.sym} 420 3720 0 0 {name=l214 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 740 3690 0 0 {name=CW29 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 740 3660 0 0 {name=l217 sig_type=std_logic lab=sh_n}
C {devices/lab_pin.sym} 740 3720 0 0 {name=l218 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 3690 0 0 {name=CW30 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 900 3660 0 0 {name=l219 sig_type=std_logic lab=sh_p}
C {devices/lab_pin.sym} 900 3720 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1060 3690 0 0 {name=CW31 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1060 3660 0 0 {name=l221 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1060 3720 0 0 {name=l222 sig_type=std_logic lab=vss}
