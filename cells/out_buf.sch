v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_buf} -40 -220 0 0 0.6 0.6 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=in_p}
C {ipin.sym} -400 40 0 0 {name=p1 lab=in_n}
C {opin.sym} -400 80 0 0 {name=p2 lab=out_p}
C {opin.sym} -400 120 0 0 {name=p3 lab=out_n}
C {ipin.sym} -400 160 0 0 {name=p4 lab=vbn}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vcc}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=p7 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=p8 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 20 30 0 1 {name=p9 sig_type=std_logic lab=ef_p}
C {lab_pin.sym} 20 0 0 1 {name=p10 sig_type=std_logic lab=vss}
T {follower, only its base loads the ring} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 -30 0 1 {name=p11 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 340 0 0 0 {name=p12 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 380 30 0 1 {name=p13 sig_type=std_logic lab=ef_n}
C {lab_pin.sym} 380 0 0 1 {name=p14 sig_type=std_logic lab=vss}
T {follower, only its base loads the ring} 300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=20u l=1u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 -30 0 1 {name=p15 sig_type=std_logic lab=ef_p}
C {lab_pin.sym} 700 0 0 0 {name=p16 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 740 30 0 1 {name=p17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=p18 sig_type=std_logic lab=vss}
T {2 units, 0.2 mA} 660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=M2 model=sg13_hv_nmos spiceprefix=X w=20u l=1u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1100 -30 0 1 {name=p19 sig_type=std_logic lab=ef_n}
C {lab_pin.sym} 1060 0 0 0 {name=p20 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1100 30 0 1 {name=p21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=p22 sig_type=std_logic lab=vss}
T {2 units, 0.2 mA} 1020 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1460 -30 0 1 {name=p23 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1420 0 0 0 {name=p24 sig_type=std_logic lab=ef_p}
C {lab_pin.sym} 1460 30 0 1 {name=p25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1460 0 0 1 {name=p26 sig_type=std_logic lab=vss}
T {Nx=2 halves density and self-heating at 1.6 mA} 1380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1820 -30 0 1 {name=p27 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1780 0 0 0 {name=p28 sig_type=std_logic lab=ef_n}
C {lab_pin.sym} 1820 30 0 1 {name=p29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1820 0 0 1 {name=p30 sig_type=std_logic lab=vss}
T {Nx=2 halves density and self-heating at 1.6 mA} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=M3 model=sg13_hv_nmos spiceprefix=X w=160u l=1u ng=32 m=1 as=31.9p ad=30.4p ps=182.8u pd=172.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 210 0 1 {name=p31 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 240 0 0 {name=p32 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 270 0 1 {name=p33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=p34 sig_type=std_logic lab=vss}
T {16 units, 1.6 mA} -60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 240 0 0 {name=R1 w=2e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 210 0 0 {name=p35 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 360 270 0 0 {name=p36 sig_type=std_logic lab=out_p}
T {250 ohm: 400 mV, RC 42 ps into 150 fF} 300 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 240 0 0 {name=R2 w=2e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 210 0 0 {name=p37 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 720 270 0 0 {name=p38 sig_type=std_logic lab=out_n}
T {250 ohm: 400 mV, RC 42 ps into 150 fF} 660 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 240 0 0 {name=C1 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 1080 210 0 0 {name=p39 sig_type=std_logic lab=ef_p}
C {lab_pin.sym} 1080 270 0 0 {name=p40 sig_type=std_logic lab=vss}
T {local} 1020 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 240 0 0 {name=C2 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 1440 210 0 0 {name=p41 sig_type=std_logic lab=ef_n}
C {lab_pin.sym} 1440 270 0 0 {name=p42 sig_type=std_logic lab=vss}
T {local} 1380 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 240 0 0 {name=C3 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 1800 210 0 0 {name=p43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1800 270 0 0 {name=p44 sig_type=std_logic lab=vss}
T {local} 1740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 480 0 0 {name=C4 model=cparasitic spiceprefix=X C=15f}
C {lab_pin.sym} 0 450 0 0 {name=p45 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 0 510 0 0 {name=p46 sig_type=std_logic lab=vss}
T {route to the serializer} -60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 480 0 0 {name=C5 model=cparasitic spiceprefix=X C=15f}
C {lab_pin.sym} 360 450 0 0 {name=p47 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 360 510 0 0 {name=p48 sig_type=std_logic lab=vss}
T {route to the serializer} 300 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 480 0 0 {name=C6 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 720 450 0 0 {name=p49 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 720 510 0 0 {name=p50 sig_type=std_logic lab=vss}
T {from the ring} 660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 480 0 0 {name=C7 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 1080 450 0 0 {name=p51 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1080 510 0 0 {name=p52 sig_type=std_logic lab=vss}
T {from the ring} 1020 540 0 0 0.2 0.2 {}
