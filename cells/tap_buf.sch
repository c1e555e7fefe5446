v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tap_buf: ring phase to the injectors and select flops} -100 -400 0 0 0.6 0.6 {}
C {devices/ipin.sym} -100 -300 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -100 -270 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -100 -240 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -100 -210 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} -100 -180 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} -100 -150 0 0 {name=p6 lab=vcc}
C {devices/iopin.sym} -100 -120 0 0 {name=p7 lab=vss}
C {sg13g2_pr/npn13G2.sym} 150 -250 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 170 -280 0 1 {name=l1 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 130 -250 0 0 {name=l2 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 170 -220 0 1 {name=l3 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 170 -250 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Nx=1 at 0.47 mA} 90 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 410 -250 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 430 -280 0 1 {name=l5 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 390 -250 0 0 {name=l6 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 430 -220 0 1 {name=l7 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 430 -250 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Nx=1 at 0.47 mA} 350 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 670 -250 0 0 {name=M1
l=1u
w=40u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
as=9.1p
ad=7.6p
ps=53.64u
pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 690 -280 0 1 {name=l9 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 650 -250 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 690 -220 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 690 -250 0 1 {name=l12 sig_type=std_logic lab=vss}
T {four units, 0.47 mA at tt: keeps the buffer within 1.3 mW} 610 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 930 -250 0 0 {name=R1
w=1e-6
l=2.64e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 930 -280 0 1 {name=l13 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 930 -220 0 1 {name=l14 sig_type=std_logic lab=out_p}
T {750 ohm: 350 mV below vcc, as the full-current buffer gave} 870 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1190 -250 0 0 {name=R2
w=1e-6
l=2.64e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1190 -280 0 1 {name=l15 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1190 -220 0 1 {name=l16 sig_type=std_logic lab=out_n}
T {750 ohm} 1130 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 -250 0 0 {name=M2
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
C {devices/lab_pin.sym} 1470 -280 0 1 {name=l17 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 1430 -250 0 0 {name=l18 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1470 -220 0 1 {name=l19 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 1470 -250 0 1 {name=l20 sig_type=std_logic lab=vss}
T {dummy injector gate, channel near the divider level} 1390 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1710 -250 0 0 {name=M3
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
C {devices/lab_pin.sym} 1730 -280 0 1 {name=l21 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 1690 -250 0 0 {name=l22 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1730 -220 0 1 {name=l23 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 1730 -250 0 1 {name=l24 sig_type=std_logic lab=vss}
T {dummy injector gate, channel near the divider level} 1650 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1970 -250 0 0 {name=M4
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
C {devices/lab_pin.sym} 1990 -280 0 1 {name=l25 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 1950 -250 0 0 {name=l26 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1990 -220 0 1 {name=l27 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 1990 -250 0 1 {name=l28 sig_type=std_logic lab=vss}
T {dummy injector gate, channel near the divider level} 1910 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 -30 0 0 {name=C1
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 150 -60 0 1 {name=l29 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 150 0 0 1 {name=l30 sig_type=std_logic lab=vss}
T {wire estimate} 90 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 410 -30 0 0 {name=C2
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 410 -60 0 1 {name=l31 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 410 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {wire estimate} 350 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 670 -30 0 0 {name=C3
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 670 -60 0 1 {name=l33 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 670 0 0 1 {name=l34 sig_type=std_logic lab=vss}
T {wire estimate} 610 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 930 -30 0 0 {name=C4
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 930 -60 0 1 {name=l35 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 930 0 0 1 {name=l36 sig_type=std_logic lab=vss}
T {wire estimate} 870 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1190 -30 0 0 {name=C5
model=cparasitic
C=3f
spiceprefix=X}
C {devices/lab_pin.sym} 1190 -60 0 1 {name=l37 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 1190 0 0 1 {name=l38 sig_type=std_logic lab=vss}
T {wire estimate} 1130 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1450 -30 0 0 {name=C6
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 1450 -60 0 1 {name=l39 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1450 0 0 1 {name=l40 sig_type=std_logic lab=vss}
T {wire estimate} 1390 20 0 0 0.2 0.2 {}
