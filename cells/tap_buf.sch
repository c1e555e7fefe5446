v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tap_buf: ring phase to the injectors and select flops} -100 -400 0 0 0.6 0.6 {}
T {The pair is cascoded so that the injector gates on the outputs reach stage 3 only through two junctions: a bare pair let the state in which the ilfd locked move the ring's rate by 2 %. The followers drop the pair one Vbe, because hot the swing and two Vce of 0.4 V don't fit under one Vbe.} -100 -350 0 0 0.2 0.2 {}
C {devices/ipin.sym} -100 -300 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -100 -270 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -100 -240 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -100 -210 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} -100 -180 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} -100 -150 0 0 {name=p6 lab=vcc}
C {devices/iopin.sym} -100 -120 0 0 {name=p7 lab=vss}
T {input followers} 100 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 150 -50 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 170 -80 0 1 {name=l41 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 130 -50 0 0 {name=l42 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 170 -20 0 1 {name=l43 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 170 -50 0 1 {name=l44 sig_type=std_logic lab=vss}
T {Nx=1: light load on stage 3} 90 0 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 410 -50 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 430 -80 0 1 {name=l45 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 390 -50 0 0 {name=l46 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 430 -20 0 1 {name=l47 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 430 -50 0 1 {name=l48 sig_type=std_logic lab=vss}
T {matches Q3} 350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 670 -50 0 0 {name=M5
l=1u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=1.7p
ad=1.7p
ps=10.68u
pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 690 -80 0 1 {name=l49 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 650 -50 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 690 -20 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 690 -50 0 1 {name=l52 sig_type=std_logic lab=vss}
T {half a unit, 59 uA: pulls the pair's base down 350 mV in about 70 ps} 610 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 930 -50 0 0 {name=M6
l=1u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=1.7p
ad=1.7p
ps=10.68u
pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 950 -80 0 1 {name=l53 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 910 -50 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 950 -20 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 950 -50 0 1 {name=l56 sig_type=std_logic lab=vss}
T {matches M5} 870 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1190 -50 0 0 {name=R3
w=1e-6
l=5.565e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1190 -80 0 1 {name=l57 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1190 -20 0 1 {name=l58 sig_type=std_logic lab=vcas}
T {1.5k: the followers' unit drops the cascode bases 175 mV, half the swing, which splits the headroom between the pair and the cascode} 1130 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1450 -50 0 0 {name=C7
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1450 -80 0 1 {name=l59 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1450 -20 0 1 {name=l60 sig_type=std_logic lab=vss}
T {about 150 fF: holds the cascode bases through the switching} 1390 0 0 0 0.2 0.2 {}
T {cascoded pair} 100 140 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 150 250 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 170 220 0 1 {name=l1 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 130 250 0 0 {name=l2 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 170 280 0 1 {name=l3 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 170 250 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Nx=1 at 0.35 mA} 90 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 410 250 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 430 220 0 1 {name=l5 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 390 250 0 0 {name=l6 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 430 280 0 1 {name=l7 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 430 250 0 1 {name=l8 sig_type=std_logic lab=vss}
T {matches Q1} 350 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 670 250 0 0 {name=Q5
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 690 220 0 1 {name=l61 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 650 250 0 0 {name=l62 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 690 280 0 1 {name=l63 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 690 250 0 1 {name=l64 sig_type=std_logic lab=vss}
T {cascode, Nx=1} 610 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 930 250 0 0 {name=Q6
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 950 220 0 1 {name=l65 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 910 250 0 0 {name=l66 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 950 280 0 1 {name=l67 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 950 250 0 1 {name=l68 sig_type=std_logic lab=vss}
T {matches Q5} 870 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1190 250 0 0 {name=M1
l=1u
w=30u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
as=6.8p
ad=5.7p
ps=40.24u
pd=32.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1210 220 0 1 {name=l9 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 1170 250 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1210 280 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1210 250 0 1 {name=l12 sig_type=std_logic lab=vss}
T {three units, 0.35 mA at tt: with the followers, four units keep the buffer within 1.3 mW} 1130 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1450 250 0 0 {name=R1
w=1e-6
l=3.619e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1450 220 0 1 {name=l13 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1450 280 0 1 {name=l14 sig_type=std_logic lab=out_p}
T {1k: 350 mV below vcc, the injectors' levels as before} 1390 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1710 250 0 0 {name=R2
w=1e-6
l=3.619e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1710 220 0 1 {name=l15 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1710 280 0 1 {name=l16 sig_type=std_logic lab=out_n}
T {matches R1} 1650 300 0 0 0.2 0.2 {}
T {dummy injector gates on out_n} 100 440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 550 0 0 {name=M2
l=0.45u
w=7u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
as=2.38p
ad=1.33p
ps=15.36u
pd=7.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 170 520 0 1 {name=l17 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 130 550 0 0 {name=l18 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 170 580 0 1 {name=l19 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 170 550 0 1 {name=l20 sig_type=std_logic lab=vss}
T {channel on the cascode emitter, near the divider's level} 90 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 410 550 0 0 {name=M3
l=0.45u
w=7u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
as=2.38p
ad=1.33p
ps=15.36u
pd=7.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 430 520 0 1 {name=l21 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 390 550 0 0 {name=l22 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 430 580 0 1 {name=l23 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 430 550 0 1 {name=l24 sig_type=std_logic lab=vss}
T {as M2} 350 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 670 550 0 0 {name=M4
l=0.45u
w=7u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
as=2.38p
ad=1.33p
ps=15.36u
pd=7.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 690 520 0 1 {name=l25 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 650 550 0 0 {name=l26 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 690 580 0 1 {name=l27 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 690 550 0 1 {name=l28 sig_type=std_logic lab=vss}
T {as M2} 610 600 0 0 0.2 0.2 {}
T {wire loads} 100 740 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 150 870 0 0 {name=C1
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 150 840 0 1 {name=l29 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 150 900 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 410 870 0 0 {name=C2
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 410 840 0 1 {name=l31 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 410 900 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 670 870 0 0 {name=C3
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 670 840 0 1 {name=l33 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 670 900 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 930 870 0 0 {name=C4
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 930 840 0 1 {name=l35 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 930 900 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1190 870 0 0 {name=C5
model=cparasitic
C=3f
spiceprefix=X}
C {devices/lab_pin.sym} 1190 840 0 1 {name=l37 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 1190 900 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1450 870 0 0 {name=C6
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 1450 840 0 1 {name=l39 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1450 900 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1710 870 0 0 {name=C8
model=cparasitic
C=3f
spiceprefix=X}
C {devices/lab_pin.sym} 1710 840 0 1 {name=l69 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1710 900 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1970 870 0 0 {name=C9
model=cparasitic
C=3f
spiceprefix=X}
C {devices/lab_pin.sym} 1970 840 0 1 {name=l71 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1970 900 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2230 870 0 0 {name=C10
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 2230 840 0 1 {name=l73 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 2230 900 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2490 870 0 0 {name=C11
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 2490 840 0 1 {name=l75 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 2490 900 0 1 {name=l76 sig_type=std_logic lab=vss}
