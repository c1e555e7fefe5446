v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml2cmos: divider output to 1.2 V CMOS} -100 -400 0 0 0.6 0.6 {}
C {devices/ipin.sym} -100 -300 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -100 -270 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -100 -240 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -100 -210 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -100 -180 0 0 {name=p5 lab=vcc}
C {devices/iopin.sym} -100 -150 0 0 {name=p6 lab=vddl}
C {devices/iopin.sym} -100 -120 0 0 {name=p7 lab=vss}
C {sg13g2_pr/npn13G2.sym} 150 -250 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 170 -280 0 1 {name=l1 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 130 -250 0 0 {name=l2 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 170 -220 0 1 {name=l3 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 170 -250 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Nx=1 at 0.2 mA} 90 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 410 -250 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 430 -280 0 1 {name=l5 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 390 -250 0 0 {name=l6 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 430 -220 0 1 {name=l7 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 430 -250 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Nx=1 at 0.2 mA} 350 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 670 -250 0 0 {name=M1
l=1u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
as=5.3p
ad=3.8p
ps=32.12u
pd=21.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 690 -280 0 1 {name=l9 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 650 -250 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 690 -220 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 690 -250 0 1 {name=l12 sig_type=std_logic lab=vss}
T {2 units, 200 uA} 610 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 930 -250 0 0 {name=R1
w=1e-6
l=9.45e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 930 -280 0 1 {name=l13 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 930 -220 0 1 {name=l14 sig_type=std_logic lab=cp}
T {2.5 kohm: 0.5 V swing, collectors above the bases} 870 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1190 -250 0 0 {name=R2
w=1e-6
l=9.45e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1190 -280 0 1 {name=l15 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1190 -220 0 1 {name=l16 sig_type=std_logic lab=cn}
T {2.5 kohm} 1130 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1450 -250 0 0 {name=C1
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1450 -280 0 1 {name=l17 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 1450 -220 0 1 {name=l18 sig_type=std_logic lab=an}
T {150 fF: blocks the 2 V level, corner near 50 MHz} 1390 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1710 -250 0 0 {name=C2
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1710 -280 0 1 {name=l19 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 1710 -220 0 1 {name=l20 sig_type=std_logic lab=ap}
T {150 fF} 1650 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1970 -250 0 0 {name=R3
w=0.5e-6
l=38.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1970 -280 0 1 {name=l21 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1970 -220 0 1 {name=l22 sig_type=std_logic lab=an}
T {20 kohm feedback: input held at the trip point} 1910 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 -30 0 0 {name=R4
w=0.5e-6
l=38.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 150 -60 0 1 {name=l23 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 150 0 0 1 {name=l24 sig_type=std_logic lab=ap}
T {20 kohm feedback} 90 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 410 -30 0 0 {name=M2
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
C {devices/lab_pin.sym} 430 -60 0 1 {name=l25 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 390 -30 0 0 {name=l26 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 430 0 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 430 -30 0 1 {name=l28 sig_type=std_logic lab=vss}
T {self-biased inverter} 350 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 670 -30 0 0 {name=M3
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
C {devices/lab_pin.sym} 690 0 0 1 {name=l29 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 650 -30 0 0 {name=l30 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 690 -60 0 1 {name=l31 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 690 -30 0 1 {name=l32 sig_type=std_logic lab=vddl}
T {twice the nMOS for a mid trip point} 610 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 930 -30 0 0 {name=M4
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
C {devices/lab_pin.sym} 950 -60 0 1 {name=l33 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 910 -30 0 0 {name=l34 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 950 0 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 950 -30 0 1 {name=l36 sig_type=std_logic lab=vss}
T {matching side} 870 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1190 -30 0 0 {name=M5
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
C {devices/lab_pin.sym} 1210 0 0 1 {name=l37 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1170 -30 0 0 {name=l38 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1210 -60 0 1 {name=l39 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 1210 -30 0 1 {name=l40 sig_type=std_logic lab=vddl}
T {matching side} 1130 20 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1450 -30 0 0 {name=x1
VDD=vddl
VSS=vss
prefix=sg13g2_}
C {devices/lab_pin.sym} 1410 -30 0 0 {name=l41 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1490 -30 0 1 {name=l42 sig_type=std_logic lab=dn}
T {restore} 1390 20 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1710 -30 0 0 {name=x2
VDD=vddl
VSS=vss
prefix=sg13g2_}
C {devices/lab_pin.sym} 1670 -30 0 0 {name=l43 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1750 -30 0 1 {name=l44 sig_type=std_logic lab=dp}
T {dummy load of the matching side} 1650 20 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1970 -30 0 0 {name=x3
VDD=vddl
VSS=vss
prefix=sg13g2_}
C {devices/lab_pin.sym} 1930 -30 0 0 {name=l45 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2010 -30 0 1 {name=l46 sig_type=std_logic lab=out}
T {drives the counter clock} 1910 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 190 0 0 {name=C3
model=cparasitic
C=10f
spiceprefix=X}
C {devices/lab_pin.sym} 150 160 0 1 {name=l47 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 150 220 0 1 {name=l48 sig_type=std_logic lab=vss}
T {wire estimate} 90 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 410 190 0 0 {name=C4
model=cparasitic
C=10f
spiceprefix=X}
C {devices/lab_pin.sym} 410 160 0 1 {name=l49 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 410 220 0 1 {name=l50 sig_type=std_logic lab=vss}
T {wire estimate} 350 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 670 190 0 0 {name=C5
model=cparasitic
C=3f
spiceprefix=X}
C {devices/lab_pin.sym} 670 160 0 1 {name=l51 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 670 220 0 1 {name=l52 sig_type=std_logic lab=vss}
T {wire estimate} 610 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 930 190 0 0 {name=C6
model=cparasitic
C=3f
spiceprefix=X}
C {devices/lab_pin.sym} 930 160 0 1 {name=l53 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 930 220 0 1 {name=l54 sig_type=std_logic lab=vss}
T {wire estimate} 870 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1190 190 0 0 {name=C7
model=cparasitic
C=3f
spiceprefix=X}
C {devices/lab_pin.sym} 1190 160 0 1 {name=l55 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 1190 220 0 1 {name=l56 sig_type=std_logic lab=vss}
T {wire estimate} 1130 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1450 190 0 0 {name=C8
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 1450 160 0 1 {name=l57 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1450 220 0 1 {name=l58 sig_type=std_logic lab=vss}
T {wire estimate} 1390 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1710 190 0 0 {name=C9
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 1710 160 0 1 {name=l59 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1710 220 0 1 {name=l60 sig_type=std_logic lab=vss}
T {wire estimate} 1650 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1970 190 0 0 {name=C10
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 1970 160 0 1 {name=l61 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1970 220 0 1 {name=l62 sig_type=std_logic lab=vss}
T {wire estimate} 1910 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 410 0 0 {name=C11
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 150 380 0 1 {name=l63 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 150 440 0 1 {name=l64 sig_type=std_logic lab=vss}
T {wire estimate} 90 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 410 410 0 0 {name=C12
model=cparasitic
C=1f
spiceprefix=X}
C {devices/lab_pin.sym} 410 380 0 1 {name=l65 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 410 440 0 1 {name=l66 sig_type=std_logic lab=vss}
T {wire estimate} 350 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 670 410 0 0 {name=C13
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 670 380 0 1 {name=l67 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 670 440 0 1 {name=l68 sig_type=std_logic lab=vss}
T {wire estimate} 610 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 930 410 0 0 {name=C14
model=cparasitic
C=10f
spiceprefix=X}
C {devices/lab_pin.sym} 930 380 0 1 {name=l69 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 930 440 0 1 {name=l70 sig_type=std_logic lab=vss}
T {wire estimate} 870 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1190 410 0 0 {name=C15
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 1190 380 0 1 {name=l71 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1190 440 0 1 {name=l72 sig_type=std_logic lab=vss}
T {wire estimate} 1130 460 0 0 0.2 0.2 {}
