v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ilfd: divide-by-3 injection-locked CML ring} -100 -500 0 0 0.6 0.6 {}
T {Each stage is the ring stage scaled in impedance by 3: tails a third of the ring stage's width (3 % wider for the lower Vds) on the same vbm and vbx,
and three ring loads in series. It swings as the ring does and runs three times slower on the same node capacitance.
Each node pair carries one ilfd_bank on the ring's code, so the fixed capacitors must equal the ring node's loads
that the ilfd lacks (the tap_buf and out_buf inputs, and the diffusion charge of the next stage and cross pair
at three times the current). Apply the same rule whenever the ring stage, its loads or its bank change.} -100 -440 0 0 0.3 0.3 {}
C {devices/ipin.sym} -100 -300 0 0 {name=p1 lab=inj}
C {devices/ipin.sym} -100 -270 0 0 {name=p2 lab=vbm}
C {devices/ipin.sym} -100 -240 0 0 {name=p3 lab=vbx}
C {devices/opin.sym} -100 -210 0 0 {name=p4 lab=out_p}
C {devices/opin.sym} -100 -180 0 0 {name=p5 lab=out_n}
C {devices/iopin.sym} -100 -150 0 0 {name=p6 lab=n1p}
C {devices/iopin.sym} -100 -120 0 0 {name=p7 lab=n1n}
C {devices/iopin.sym} -100 -90 0 0 {name=p8 lab=n2p}
C {devices/iopin.sym} -100 -60 0 0 {name=p9 lab=n2n}
C {devices/iopin.sym} -100 -30 0 0 {name=p10 lab=n3p}
C {devices/iopin.sym} -100 0 0 0 {name=p11 lab=n3n}
C {devices/iopin.sym} -100 30 0 0 {name=p12 lab=vcc}
C {devices/iopin.sym} -100 60 0 0 {name=p13 lab=vss}
C {sg13g2_pr/rppd.sym} 150 -250 0 0 {name=R1
w=1e-6
l=1.66e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 150 -280 0 1 {name=l1 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 150 -220 0 1 {name=l2 sig_type=std_logic lab=r1a}
T {three ring loads in series, 1.5 kohm} 90 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 410 -250 0 0 {name=R2
w=1e-6
l=1.66e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 410 -280 0 1 {name=l3 sig_type=std_logic lab=r1a}
C {devices/lab_pin.sym} 410 -220 0 1 {name=l4 sig_type=std_logic lab=r1b}
C {sg13g2_pr/rppd.sym} 670 -250 0 0 {name=R3
w=1e-6
l=1.66e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 670 -280 0 1 {name=l5 sig_type=std_logic lab=r1b}
C {devices/lab_pin.sym} 670 -220 0 1 {name=l6 sig_type=std_logic lab=n1p}
C {sg13g2_pr/rppd.sym} 930 -250 0 0 {name=R4
w=1e-6
l=1.66e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 930 -280 0 1 {name=l7 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 930 -220 0 1 {name=l8 sig_type=std_logic lab=r1c}
T {three ring loads in series} 870 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1190 -250 0 0 {name=R5
w=1e-6
l=1.66e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1190 -280 0 1 {name=l9 sig_type=std_logic lab=r1c}
C {devices/lab_pin.sym} 1190 -220 0 1 {name=l10 sig_type=std_logic lab=r1d}
C {sg13g2_pr/rppd.sym} 1450 -250 0 0 {name=R6
w=1e-6
l=1.66e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1450 -280 0 1 {name=l11 sig_type=std_logic lab=r1d}
C {devices/lab_pin.sym} 1450 -220 0 1 {name=l12 sig_type=std_logic lab=n1n}
C {sg13g2_pr/npn13G2.sym} 1710 -250 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1730 -280 0 1 {name=l13 sig_type=std_logic lab=n1n}
C {devices/lab_pin.sym} 1690 -250 0 0 {name=l14 sig_type=std_logic lab=n3n}
C {devices/lab_pin.sym} 1730 -220 0 1 {name=l15 sig_type=std_logic lab=em1}
C {devices/lab_pin.sym} 1730 -250 0 1 {name=l16 sig_type=std_logic lab=vss}
T {switching pair, Nx=1 as in the ring stage} 1650 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1970 -250 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1990 -280 0 1 {name=l17 sig_type=std_logic lab=n1p}
C {devices/lab_pin.sym} 1950 -250 0 0 {name=l18 sig_type=std_logic lab=n3p}
C {devices/lab_pin.sym} 1990 -220 0 1 {name=l19 sig_type=std_logic lab=em1}
C {devices/lab_pin.sym} 1990 -250 0 1 {name=l20 sig_type=std_logic lab=vss}
T {crossed input closes the loop} 1910 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 150 -30 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 170 -60 0 1 {name=l21 sig_type=std_logic lab=n1n}
C {devices/lab_pin.sym} 130 -30 0 0 {name=l22 sig_type=std_logic lab=n1p}
C {devices/lab_pin.sym} 170 0 0 1 {name=l23 sig_type=std_logic lab=ex1}
C {devices/lab_pin.sym} 170 -30 0 1 {name=l24 sig_type=std_logic lab=vss}
T {cross-coupled pair} 90 20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 410 -30 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 430 -60 0 1 {name=l25 sig_type=std_logic lab=n1p}
C {devices/lab_pin.sym} 390 -30 0 0 {name=l26 sig_type=std_logic lab=n1n}
C {devices/lab_pin.sym} 430 0 0 1 {name=l27 sig_type=std_logic lab=ex1}
C {devices/lab_pin.sym} 430 -30 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 670 -30 0 0 {name=Q5
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 690 -60 0 1 {name=l29 sig_type=std_logic lab=n1n}
C {devices/lab_pin.sym} 650 -30 0 0 {name=l30 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 690 0 0 1 {name=l31 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 690 -30 0 1 {name=l32 sig_type=std_logic lab=vss}
T {dummy collectors as in the ring stage} 610 20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 930 -30 0 0 {name=Q6
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 950 -60 0 1 {name=l33 sig_type=std_logic lab=n1p}
C {devices/lab_pin.sym} 910 -30 0 0 {name=l34 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 950 0 0 1 {name=l35 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 950 -30 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1190 -30 0 0 {name=M1
l=1u
w=20.6u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
as=5.46p
ad=3.91p
ps=33.02u
pd=22.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1210 -60 0 1 {name=l37 sig_type=std_logic lab=em1}
C {devices/lab_pin.sym} 1170 -30 0 0 {name=l38 sig_type=std_logic lab=vbm}
C {devices/lab_pin.sym} 1210 0 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1210 -30 0 1 {name=l40 sig_type=std_logic lab=vss}
T {a third of the ring stage tail, 3 % wider for the lower Vds under the ilfd's rail} 1130 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 -30 0 0 {name=M2
l=1u
w=20.6u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
as=5.46p
ad=3.91p
ps=33.02u
pd=22.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1470 -60 0 1 {name=l41 sig_type=std_logic lab=ex1}
C {devices/lab_pin.sym} 1430 -30 0 0 {name=l42 sig_type=std_logic lab=vbx}
C {devices/lab_pin.sym} 1470 0 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1470 -30 0 1 {name=l44 sig_type=std_logic lab=vss}
T {as M1} 1390 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1710 -30 0 0 {name=C1
model=cap_cmim
w=2.0e-6
l=2.0e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1710 -60 0 1 {name=l45 sig_type=std_logic lab=n1p}
C {devices/lab_pin.sym} 1710 0 0 1 {name=l46 sig_type=std_logic lab=vss}
T {6 fF: the ring node's loads that the ilfd lacks, less the injectors' own, set with the divider bench at ss, ss_cold and ss_passives_bcs, where the lock range is narrowest: 7 fF gains 1.5 % below band 15 at ss but loses band 8 at 0.6 V at ss_passives_bcs} 1650 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1970 -30 0 0 {name=C2
model=cap_cmim
w=2.0e-6
l=2.0e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1970 -60 0 1 {name=l47 sig_type=std_logic lab=n1n}
C {devices/lab_pin.sym} 1970 0 0 1 {name=l48 sig_type=std_logic lab=vss}
T {as C1} 1910 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 190 0 0 {name=R7
w=1e-6
l=1.66e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 150 160 0 1 {name=l49 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 150 220 0 1 {name=l50 sig_type=std_logic lab=r2a}
T {three ring loads in series} 90 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 410 190 0 0 {name=R8
w=1e-6
l=1.66e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 410 160 0 1 {name=l51 sig_type=std_logic lab=r2a}
C {devices/lab_pin.sym} 410 220 0 1 {name=l52 sig_type=std_logic lab=r2b}
C {sg13g2_pr/rppd.sym} 670 190 0 0 {name=R9
w=1e-6
l=1.66e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 670 160 0 1 {name=l53 sig_type=std_logic lab=r2b}
C {devices/lab_pin.sym} 670 220 0 1 {name=l54 sig_type=std_logic lab=n2p}
C {sg13g2_pr/rppd.sym} 930 190 0 0 {name=R10
w=1e-6
l=1.66e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 930 160 0 1 {name=l55 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 930 220 0 1 {name=l56 sig_type=std_logic lab=r2c}
T {three ring loads in series} 870 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1190 190 0 0 {name=R11
w=1e-6
l=1.66e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1190 160 0 1 {name=l57 sig_type=std_logic lab=r2c}
C {devices/lab_pin.sym} 1190 220 0 1 {name=l58 sig_type=std_logic lab=r2d}
C {sg13g2_pr/rppd.sym} 1450 190 0 0 {name=R12
w=1e-6
l=1.66e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1450 160 0 1 {name=l59 sig_type=std_logic lab=r2d}
C {devices/lab_pin.sym} 1450 220 0 1 {name=l60 sig_type=std_logic lab=n2n}
C {sg13g2_pr/npn13G2.sym} 1710 190 0 0 {name=Q7
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1730 160 0 1 {name=l61 sig_type=std_logic lab=n2n}
C {devices/lab_pin.sym} 1690 190 0 0 {name=l62 sig_type=std_logic lab=n1p}
C {devices/lab_pin.sym} 1730 220 0 1 {name=l63 sig_type=std_logic lab=em2}
C {devices/lab_pin.sym} 1730 190 0 1 {name=l64 sig_type=std_logic lab=vss}
T {switching pair} 1650 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1970 190 0 0 {name=Q8
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1990 160 0 1 {name=l65 sig_type=std_logic lab=n2p}
C {devices/lab_pin.sym} 1950 190 0 0 {name=l66 sig_type=std_logic lab=n1n}
C {devices/lab_pin.sym} 1990 220 0 1 {name=l67 sig_type=std_logic lab=em2}
C {devices/lab_pin.sym} 1990 190 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 150 410 0 0 {name=Q9
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 170 380 0 1 {name=l69 sig_type=std_logic lab=n2n}
C {devices/lab_pin.sym} 130 410 0 0 {name=l70 sig_type=std_logic lab=n2p}
C {devices/lab_pin.sym} 170 440 0 1 {name=l71 sig_type=std_logic lab=ex2}
C {devices/lab_pin.sym} 170 410 0 1 {name=l72 sig_type=std_logic lab=vss}
T {cross-coupled pair} 90 460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 410 410 0 0 {name=Q10
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 430 380 0 1 {name=l73 sig_type=std_logic lab=n2p}
C {devices/lab_pin.sym} 390 410 0 0 {name=l74 sig_type=std_logic lab=n2n}
C {devices/lab_pin.sym} 430 440 0 1 {name=l75 sig_type=std_logic lab=ex2}
C {devices/lab_pin.sym} 430 410 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 670 410 0 0 {name=Q11
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 690 380 0 1 {name=l77 sig_type=std_logic lab=n2n}
C {devices/lab_pin.sym} 650 410 0 0 {name=l78 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 690 440 0 1 {name=l79 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 690 410 0 1 {name=l80 sig_type=std_logic lab=vss}
T {dummy collectors} 610 460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 930 410 0 0 {name=Q12
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 950 380 0 1 {name=l81 sig_type=std_logic lab=n2p}
C {devices/lab_pin.sym} 910 410 0 0 {name=l82 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 950 440 0 1 {name=l83 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 950 410 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1190 410 0 0 {name=M3
l=1u
w=20.6u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
as=5.46p
ad=3.91p
ps=33.02u
pd=22.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1210 380 0 1 {name=l85 sig_type=std_logic lab=em2}
C {devices/lab_pin.sym} 1170 410 0 0 {name=l86 sig_type=std_logic lab=vbm}
C {devices/lab_pin.sym} 1210 440 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1210 410 0 1 {name=l88 sig_type=std_logic lab=vss}
T {as M1} 1130 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 410 0 0 {name=M4
l=1u
w=20.6u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
as=5.46p
ad=3.91p
ps=33.02u
pd=22.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1470 380 0 1 {name=l89 sig_type=std_logic lab=ex2}
C {devices/lab_pin.sym} 1430 410 0 0 {name=l90 sig_type=std_logic lab=vbx}
C {devices/lab_pin.sym} 1470 440 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1470 410 0 1 {name=l92 sig_type=std_logic lab=vss}
T {as M1} 1390 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1710 410 0 0 {name=C3
model=cap_cmim
w=2.0e-6
l=2.0e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1710 380 0 1 {name=l93 sig_type=std_logic lab=n2p}
C {devices/lab_pin.sym} 1710 440 0 1 {name=l94 sig_type=std_logic lab=vss}
T {as C1} 1650 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1970 410 0 0 {name=C4
model=cap_cmim
w=2.0e-6
l=2.0e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1970 380 0 1 {name=l95 sig_type=std_logic lab=n2n}
C {devices/lab_pin.sym} 1970 440 0 1 {name=l96 sig_type=std_logic lab=vss}
T {as C1} 1910 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 630 0 0 {name=R13
w=1e-6
l=1.66e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 150 600 0 1 {name=l97 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 150 660 0 1 {name=l98 sig_type=std_logic lab=r3a}
T {three ring loads in series} 90 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 410 630 0 0 {name=R14
w=1e-6
l=1.66e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 410 600 0 1 {name=l99 sig_type=std_logic lab=r3a}
C {devices/lab_pin.sym} 410 660 0 1 {name=l100 sig_type=std_logic lab=r3b}
C {sg13g2_pr/rppd.sym} 670 630 0 0 {name=R15
w=1e-6
l=1.66e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 670 600 0 1 {name=l101 sig_type=std_logic lab=r3b}
C {devices/lab_pin.sym} 670 660 0 1 {name=l102 sig_type=std_logic lab=n3p}
C {sg13g2_pr/rppd.sym} 930 630 0 0 {name=R16
w=1e-6
l=1.66e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 930 600 0 1 {name=l103 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 930 660 0 1 {name=l104 sig_type=std_logic lab=r3c}
T {three ring loads in series} 870 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1190 630 0 0 {name=R17
w=1e-6
l=1.66e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1190 600 0 1 {name=l105 sig_type=std_logic lab=r3c}
C {devices/lab_pin.sym} 1190 660 0 1 {name=l106 sig_type=std_logic lab=r3d}
C {sg13g2_pr/rppd.sym} 1450 630 0 0 {name=R18
w=1e-6
l=1.66e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1450 600 0 1 {name=l107 sig_type=std_logic lab=r3d}
C {devices/lab_pin.sym} 1450 660 0 1 {name=l108 sig_type=std_logic lab=n3n}
C {sg13g2_pr/npn13G2.sym} 1710 630 0 0 {name=Q13
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1730 600 0 1 {name=l109 sig_type=std_logic lab=n3n}
C {devices/lab_pin.sym} 1690 630 0 0 {name=l110 sig_type=std_logic lab=n2p}
C {devices/lab_pin.sym} 1730 660 0 1 {name=l111 sig_type=std_logic lab=em3}
C {devices/lab_pin.sym} 1730 630 0 1 {name=l112 sig_type=std_logic lab=vss}
T {switching pair} 1650 680 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1970 630 0 0 {name=Q14
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1990 600 0 1 {name=l113 sig_type=std_logic lab=n3p}
C {devices/lab_pin.sym} 1950 630 0 0 {name=l114 sig_type=std_logic lab=n2n}
C {devices/lab_pin.sym} 1990 660 0 1 {name=l115 sig_type=std_logic lab=em3}
C {devices/lab_pin.sym} 1990 630 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 150 850 0 0 {name=Q15
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 170 820 0 1 {name=l117 sig_type=std_logic lab=n3n}
C {devices/lab_pin.sym} 130 850 0 0 {name=l118 sig_type=std_logic lab=n3p}
C {devices/lab_pin.sym} 170 880 0 1 {name=l119 sig_type=std_logic lab=ex3}
C {devices/lab_pin.sym} 170 850 0 1 {name=l120 sig_type=std_logic lab=vss}
T {cross-coupled pair} 90 900 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 410 850 0 0 {name=Q16
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 430 820 0 1 {name=l121 sig_type=std_logic lab=n3p}
C {devices/lab_pin.sym} 390 850 0 0 {name=l122 sig_type=std_logic lab=n3n}
C {devices/lab_pin.sym} 430 880 0 1 {name=l123 sig_type=std_logic lab=ex3}
C {devices/lab_pin.sym} 430 850 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 670 850 0 0 {name=Q17
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 690 820 0 1 {name=l125 sig_type=std_logic lab=n3n}
C {devices/lab_pin.sym} 650 850 0 0 {name=l126 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 690 880 0 1 {name=l127 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 690 850 0 1 {name=l128 sig_type=std_logic lab=vss}
T {dummy collectors} 610 900 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 930 850 0 0 {name=Q18
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 950 820 0 1 {name=l129 sig_type=std_logic lab=n3p}
C {devices/lab_pin.sym} 910 850 0 0 {name=l130 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 950 880 0 1 {name=l131 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 950 850 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1190 850 0 0 {name=M5
l=1u
w=20.6u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
as=5.46p
ad=3.91p
ps=33.02u
pd=22.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1210 820 0 1 {name=l133 sig_type=std_logic lab=em3}
C {devices/lab_pin.sym} 1170 850 0 0 {name=l134 sig_type=std_logic lab=vbm}
C {devices/lab_pin.sym} 1210 880 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1210 850 0 1 {name=l136 sig_type=std_logic lab=vss}
T {as M1} 1130 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 850 0 0 {name=M6
l=1u
w=20.6u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
as=5.46p
ad=3.91p
ps=33.02u
pd=22.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1470 820 0 1 {name=l137 sig_type=std_logic lab=ex3}
C {devices/lab_pin.sym} 1430 850 0 0 {name=l138 sig_type=std_logic lab=vbx}
C {devices/lab_pin.sym} 1470 880 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1470 850 0 1 {name=l140 sig_type=std_logic lab=vss}
T {as M1} 1390 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1710 850 0 0 {name=C5
model=cap_cmim
w=2.0e-6
l=2.0e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1710 820 0 1 {name=l141 sig_type=std_logic lab=n3p}
C {devices/lab_pin.sym} 1710 880 0 1 {name=l142 sig_type=std_logic lab=vss}
T {as C1} 1650 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1970 850 0 0 {name=C6
model=cap_cmim
w=2.0e-6
l=2.0e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1970 820 0 1 {name=l143 sig_type=std_logic lab=n3n}
C {devices/lab_pin.sym} 1970 880 0 1 {name=l144 sig_type=std_logic lab=vss}
T {as C1} 1910 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 1070 0 0 {name=M7
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=1.02p
ad=1.02p
ps=6.68u
pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 170 1040 0 1 {name=l145 sig_type=std_logic lab=n1p}
C {devices/lab_pin.sym} 130 1070 0 0 {name=l146 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 170 1100 0 1 {name=l147 sig_type=std_logic lab=n2n}
C {devices/lab_pin.sym} 170 1070 0 1 {name=l148 sig_type=std_logic lab=vss}
T {injector, 3 um: at one hv Vgs under tap_buf's level it sets the lock range; 1.5 um locked only within 3 % at ss (divider deck, band 0 at 1.8 V, schematic)} 90 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 410 1070 0 0 {name=M8
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=1.02p
ad=1.02p
ps=6.68u
pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 430 1040 0 1 {name=l149 sig_type=std_logic lab=n2n}
C {devices/lab_pin.sym} 390 1070 0 0 {name=l150 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 430 1100 0 1 {name=l151 sig_type=std_logic lab=n3p}
C {devices/lab_pin.sym} 430 1070 0 1 {name=l152 sig_type=std_logic lab=vss}
T {as M7} 350 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 670 1070 0 0 {name=M9
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=1.02p
ad=1.02p
ps=6.68u
pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 690 1040 0 1 {name=l153 sig_type=std_logic lab=n3p}
C {devices/lab_pin.sym} 650 1070 0 0 {name=l154 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 690 1100 0 1 {name=l155 sig_type=std_logic lab=n1p}
C {devices/lab_pin.sym} 690 1070 0 1 {name=l156 sig_type=std_logic lab=vss}
T {as M7} 610 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 930 1070 0 0 {name=R19
w=1e-6
l=65.7e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 930 1040 0 1 {name=l157 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 930 1100 0 1 {name=l158 sig_type=std_logic lab=orail}
T {19.8 kohm: the output buffer's 47 uA drops its own rail as far as the stages' 0.7 mA through 1.26 kohm did, so out_p and out_n keep the DIV level} 870 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1190 1070 0 0 {name=C7
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1190 1040 0 1 {name=l159 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 1190 1100 0 1 {name=l160 sig_type=std_logic lab=vss}
T {0.95 pF: holds the rail} 1130 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1450 1070 0 0 {name=Q19
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1470 1040 0 1 {name=l161 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1430 1070 0 0 {name=l162 sig_type=std_logic lab=n3p}
C {devices/lab_pin.sym} 1470 1100 0 1 {name=l163 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 1470 1070 0 1 {name=l164 sig_type=std_logic lab=vss}
T {output buffer} 1390 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1710 1070 0 0 {name=Q20
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1730 1040 0 1 {name=l165 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1690 1070 0 0 {name=l166 sig_type=std_logic lab=n3n}
C {devices/lab_pin.sym} 1730 1100 0 1 {name=l167 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 1730 1070 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1970 1070 0 0 {name=M10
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
C {devices/lab_pin.sym} 1990 1040 0 1 {name=l169 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 1950 1070 0 0 {name=l170 sig_type=std_logic lab=vbm}
C {devices/lab_pin.sym} 1990 1100 0 1 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1990 1070 0 1 {name=l172 sig_type=std_logic lab=vss}
T {half a unit: the buffer fits the power budget} 1910 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 1290 0 0 {name=M11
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
C {devices/lab_pin.sym} 170 1260 0 1 {name=l173 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 130 1290 0 0 {name=l174 sig_type=std_logic lab=vbx}
C {devices/lab_pin.sym} 170 1320 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 1290 0 1 {name=l176 sig_type=std_logic lab=vss}
T {half a unit} 90 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 410 1290 0 0 {name=R20
w=1e-6
l=23.1e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 410 1260 0 1 {name=l177 sig_type=std_logic lab=orail}
C {devices/lab_pin.sym} 410 1320 0 1 {name=l178 sig_type=std_logic lab=out_p}
T {6 kohm: the stage swing at a twelfth of the ring stage current} 350 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 670 1290 0 0 {name=R21
w=1e-6
l=23.1e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 670 1260 0 1 {name=l179 sig_type=std_logic lab=orail}
C {devices/lab_pin.sym} 670 1320 0 1 {name=l180 sig_type=std_logic lab=out_n}
T {6 kohm} 610 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 930 1290 0 0 {name=Q21
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 950 1260 0 1 {name=l181 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 910 1290 0 0 {name=l182 sig_type=std_logic lab=n1p}
C {devices/lab_pin.sym} 950 1320 0 1 {name=l183 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 950 1290 0 1 {name=l184 sig_type=std_logic lab=vss}
T {dummy buffer bases keep the three stages alike} 870 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1190 1290 0 0 {name=Q22
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1210 1260 0 1 {name=l185 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 1170 1290 0 0 {name=l186 sig_type=std_logic lab=n1n}
C {devices/lab_pin.sym} 1210 1320 0 1 {name=l187 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 1210 1290 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1450 1290 0 0 {name=Q23
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1470 1260 0 1 {name=l189 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 1430 1290 0 0 {name=l190 sig_type=std_logic lab=n2p}
C {devices/lab_pin.sym} 1470 1320 0 1 {name=l191 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 1470 1290 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1710 1290 0 0 {name=Q24
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1730 1260 0 1 {name=l193 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 1690 1290 0 0 {name=l194 sig_type=std_logic lab=n2n}
C {devices/lab_pin.sym} 1730 1320 0 1 {name=l195 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 1730 1290 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1970 1290 0 0 {name=C8
model=cparasitic
C=8f
spiceprefix=X}
C {devices/lab_pin.sym} 1970 1260 0 1 {name=l197 sig_type=std_logic lab=n1p}
C {devices/lab_pin.sym} 1970 1320 0 1 {name=l198 sig_type=std_logic lab=vss}
T {8f wire estimate, the ring's output and input wires} 1910 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 1510 0 0 {name=C9
model=cparasitic
C=8f
spiceprefix=X}
C {devices/lab_pin.sym} 150 1480 0 1 {name=l199 sig_type=std_logic lab=n1n}
C {devices/lab_pin.sym} 150 1540 0 1 {name=l200 sig_type=std_logic lab=vss}
T {wire estimate} 90 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 410 1510 0 0 {name=C10
model=cparasitic
C=8f
spiceprefix=X}
C {devices/lab_pin.sym} 410 1480 0 1 {name=l201 sig_type=std_logic lab=n2p}
C {devices/lab_pin.sym} 410 1540 0 1 {name=l202 sig_type=std_logic lab=vss}
T {wire estimate} 350 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 670 1510 0 0 {name=C11
model=cparasitic
C=8f
spiceprefix=X}
C {devices/lab_pin.sym} 670 1480 0 1 {name=l203 sig_type=std_logic lab=n2n}
C {devices/lab_pin.sym} 670 1540 0 1 {name=l204 sig_type=std_logic lab=vss}
T {wire estimate} 610 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 930 1510 0 0 {name=C12
model=cparasitic
C=8f
spiceprefix=X}
C {devices/lab_pin.sym} 930 1480 0 1 {name=l205 sig_type=std_logic lab=n3p}
C {devices/lab_pin.sym} 930 1540 0 1 {name=l206 sig_type=std_logic lab=vss}
T {wire estimate} 870 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1190 1510 0 0 {name=C13
model=cparasitic
C=8f
spiceprefix=X}
C {devices/lab_pin.sym} 1190 1480 0 1 {name=l207 sig_type=std_logic lab=n3n}
C {devices/lab_pin.sym} 1190 1540 0 1 {name=l208 sig_type=std_logic lab=vss}
T {wire estimate} 1130 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1450 1510 0 0 {name=C14
model=cparasitic
C=3f
spiceprefix=X}
C {devices/lab_pin.sym} 1450 1480 0 1 {name=l209 sig_type=std_logic lab=em1}
C {devices/lab_pin.sym} 1450 1540 0 1 {name=l210 sig_type=std_logic lab=vss}
T {wire estimate} 1390 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1710 1510 0 0 {name=C15
model=cparasitic
C=3f
spiceprefix=X}
C {devices/lab_pin.sym} 1710 1480 0 1 {name=l211 sig_type=std_logic lab=ex1}
C {devices/lab_pin.sym} 1710 1540 0 1 {name=l212 sig_type=std_logic lab=vss}
T {wire estimate} 1650 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1970 1510 0 0 {name=C16
model=cparasitic
C=3f
spiceprefix=X}
C {devices/lab_pin.sym} 1970 1480 0 1 {name=l213 sig_type=std_logic lab=em2}
C {devices/lab_pin.sym} 1970 1540 0 1 {name=l214 sig_type=std_logic lab=vss}
T {wire estimate} 1910 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 1730 0 0 {name=C17
model=cparasitic
C=3f
spiceprefix=X}
C {devices/lab_pin.sym} 150 1700 0 1 {name=l215 sig_type=std_logic lab=ex2}
C {devices/lab_pin.sym} 150 1760 0 1 {name=l216 sig_type=std_logic lab=vss}
T {wire estimate} 90 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 410 1730 0 0 {name=C18
model=cparasitic
C=3f
spiceprefix=X}
C {devices/lab_pin.sym} 410 1700 0 1 {name=l217 sig_type=std_logic lab=em3}
C {devices/lab_pin.sym} 410 1760 0 1 {name=l218 sig_type=std_logic lab=vss}
T {wire estimate} 350 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 670 1730 0 0 {name=C19
model=cparasitic
C=3f
spiceprefix=X}
C {devices/lab_pin.sym} 670 1700 0 1 {name=l219 sig_type=std_logic lab=ex3}
C {devices/lab_pin.sym} 670 1760 0 1 {name=l220 sig_type=std_logic lab=vss}
T {wire estimate} 610 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 930 1730 0 0 {name=C20
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 930 1700 0 1 {name=l221 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 930 1760 0 1 {name=l222 sig_type=std_logic lab=vss}
T {wire estimate} 870 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1190 1730 0 0 {name=C21
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 1190 1700 0 1 {name=l223 sig_type=std_logic lab=vbm}
C {devices/lab_pin.sym} 1190 1760 0 1 {name=l224 sig_type=std_logic lab=vss}
T {wire estimate} 1130 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1450 1730 0 0 {name=C22
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 1450 1700 0 1 {name=l225 sig_type=std_logic lab=vbx}
C {devices/lab_pin.sym} 1450 1760 0 1 {name=l226 sig_type=std_logic lab=vss}
T {wire estimate} 1390 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1710 1730 0 0 {name=C23
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 1710 1700 0 1 {name=l227 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 1710 1760 0 1 {name=l228 sig_type=std_logic lab=vss}
T {wire estimate} 1650 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1970 1730 0 0 {name=C24
model=cparasitic
C=10f
spiceprefix=X}
C {devices/lab_pin.sym} 1970 1700 0 1 {name=l229 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1970 1760 0 1 {name=l230 sig_type=std_logic lab=vss}
T {wire estimate} 1910 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 1950 0 0 {name=C25
model=cparasitic
C=10f
spiceprefix=X}
C {devices/lab_pin.sym} 150 1920 0 1 {name=l231 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 150 1980 0 1 {name=l232 sig_type=std_logic lab=vss}
T {wire estimate} 90 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 410 1950 0 0 {name=C26
model=cparasitic
C=3f
spiceprefix=X}
C {devices/lab_pin.sym} 410 1920 0 1 {name=l233 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 410 1980 0 1 {name=l234 sig_type=std_logic lab=vss}
T {wire estimate} 350 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2230 1070 0 0 {name=M12
l=0.45u
w=320u
ng=32
m=1
model=sg13_hv_nmos
spiceprefix=X
as=63.8p
ad=60.8p
ps=352.76u
pd=332.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2250 1040 0 1 {name=l240 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2210 1070 0 0 {name=l241 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2250 1100 0 1 {name=l242 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 2250 1070 0 1 {name=l243 sig_type=std_logic lab=vss}
T {rail follower, gate on vcc: the stages hang one hv Vgs under vcc, so the injectors' overdrive from tap_buf's level tracks their own threshold over corner and temperature; 320 um puts the rail at 1.52 V at tt and 1.34 V at ss_cold} 2170 1120 0 0 0.2 0.2 {}
