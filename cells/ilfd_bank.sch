v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ilfd_bank: 4-bit band capacitors, switches three in series} -100 -300 0 0 0.6 0.6 {}
T {The ring's bank with each switch three in series. The ilfd runs a third as fast on three times
the load resistance, so tripling the switch resistance at the same capacitance keeps the bank's time
constants three times the ring's. With one switch the ilfd saw the whole switched capacitance where the
ring, with its weak switches at ss, saw only part of it, and ran 7 % slower than the ring in band 15.} -100 -450 0 0 0.3 0.3 {}
C {devices/iopin.sym} -100 -200 0 0 {name=p77 lab=p}
C {devices/iopin.sym} -100 -170 0 0 {name=p78 lab=n}
C {devices/ipin.sym} -100 -140 0 0 {name=p79 lab=band3}
C {devices/ipin.sym} -100 -110 0 0 {name=p80 lab=band2}
C {devices/ipin.sym} -100 -80 0 0 {name=p81 lab=band1}
C {devices/ipin.sym} -100 -50 0 0 {name=p82 lab=band0}
C {devices/iopin.sym} -100 -20 0 0 {name=p83 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1
model=cap_cmim
w=1.35e-6
l=1.35e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=p1 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 200 30 0 0 {name=p2 sig_type=std_logic lab=s0p}
T {m=1: 1.35u unit, 3.0 fF, 2.1 fF switched} 260 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 130 0 0 {name=M1
l=0.45u
w=1.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.442p
ad=0.442p
ps=3.28u
pd=3.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 200 100 0 1 {name=p3 sig_type=std_logic lab=s0p}
C {devices/lab_pin.sym} 160 130 0 0 {name=p4 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 200 160 0 1 {name=p5 sig_type=std_logic lab=t0p}
C {devices/lab_pin.sym} 200 130 0 1 {name=p6 sig_type=std_logic lab=vss}
T {m=1: 1.3u a unit, off 0.7 fF, Q 5 on at 3 GHz} 240 80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 280 0 0 0 {name=C2
model=cparasitic
spiceprefix=X
C=1f}
C {devices/lab_pin.sym} 280 -30 0 0 {name=p7 sig_type=std_logic lab=s0p}
C {devices/lab_pin.sym} 280 30 0 0 {name=p8 sig_type=std_logic lab=vss}
T {1f wire estimate} 340 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 450 0 0 0 {name=C3
model=cap_cmim
w=1.35e-6
l=1.35e-6
m=2
spiceprefix=X}
C {devices/lab_pin.sym} 450 -30 0 0 {name=p9 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 450 30 0 0 {name=p10 sig_type=std_logic lab=s1p}
T {m=2: bit 1} 510 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 430 130 0 0 {name=M2
l=0.45u
w=1.3u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
as=0.442p
ad=0.442p
ps=3.28u
pd=3.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 450 100 0 1 {name=p11 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 410 130 0 0 {name=p12 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 450 160 0 1 {name=p13 sig_type=std_logic lab=t1p}
C {devices/lab_pin.sym} 450 130 0 1 {name=p14 sig_type=std_logic lab=vss}
T {m=2: bit 1} 490 80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 530 0 0 0 {name=C4
model=cparasitic
spiceprefix=X
C=1f}
C {devices/lab_pin.sym} 530 -30 0 0 {name=p15 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 530 30 0 0 {name=p16 sig_type=std_logic lab=vss}
T {1f wire estimate} 590 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C5
model=cap_cmim
w=1.35e-6
l=1.35e-6
m=4
spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=p17 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 700 30 0 0 {name=p18 sig_type=std_logic lab=s2p}
T {m=4: bit 2} 760 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 130 0 0 {name=M3
l=0.45u
w=1.3u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X
as=0.442p
ad=0.442p
ps=3.28u
pd=3.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 700 100 0 1 {name=p19 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 660 130 0 0 {name=p20 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 700 160 0 1 {name=p21 sig_type=std_logic lab=t2p}
C {devices/lab_pin.sym} 700 130 0 1 {name=p22 sig_type=std_logic lab=vss}
T {m=4: bit 2} 740 80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 780 0 0 0 {name=C6
model=cparasitic
spiceprefix=X
C=1f}
C {devices/lab_pin.sym} 780 -30 0 0 {name=p23 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 780 30 0 0 {name=p24 sig_type=std_logic lab=vss}
T {1f wire estimate} 840 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 950 0 0 0 {name=C7
model=cap_cmim
w=1.35e-6
l=1.35e-6
m=8
spiceprefix=X}
C {devices/lab_pin.sym} 950 -30 0 0 {name=p25 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 950 30 0 0 {name=p26 sig_type=std_logic lab=s3p}
T {m=8: bit 3} 1010 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 930 130 0 0 {name=M4
l=0.45u
w=1.3u
ng=1
m=8
model=sg13_hv_nmos
spiceprefix=X
as=0.442p
ad=0.442p
ps=3.28u
pd=3.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 950 100 0 1 {name=p27 sig_type=std_logic lab=s3p}
C {devices/lab_pin.sym} 910 130 0 0 {name=p28 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 950 160 0 1 {name=p29 sig_type=std_logic lab=t3p}
C {devices/lab_pin.sym} 950 130 0 1 {name=p30 sig_type=std_logic lab=vss}
T {m=8: bit 3} 990 80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1030 0 0 0 {name=C8
model=cparasitic
spiceprefix=X
C=2f}
C {devices/lab_pin.sym} 1030 -30 0 0 {name=p31 sig_type=std_logic lab=s3p}
C {devices/lab_pin.sym} 1030 30 0 0 {name=p32 sig_type=std_logic lab=vss}
T {2f wire estimate} 1090 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C9
model=cap_cmim
w=1.35e-6
l=1.35e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=p33 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1400 30 0 0 {name=p34 sig_type=std_logic lab=s0n}
T {m=1: 1.35u unit, 3.0 fF, 2.1 fF switched} 1460 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 130 0 0 {name=M5
l=0.45u
w=1.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.442p
ad=0.442p
ps=3.28u
pd=3.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1400 100 0 1 {name=p35 sig_type=std_logic lab=s0n}
C {devices/lab_pin.sym} 1360 130 0 0 {name=p36 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 1400 160 0 1 {name=p37 sig_type=std_logic lab=t0n}
C {devices/lab_pin.sym} 1400 130 0 1 {name=p38 sig_type=std_logic lab=vss}
T {m=1: 1.3u a unit, off 0.7 fF, Q 5 on at 3 GHz} 1440 80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1480 0 0 0 {name=C10
model=cparasitic
spiceprefix=X
C=1f}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=p39 sig_type=std_logic lab=s0n}
C {devices/lab_pin.sym} 1480 30 0 0 {name=p40 sig_type=std_logic lab=vss}
T {1f wire estimate} 1540 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1650 0 0 0 {name=C11
model=cap_cmim
w=1.35e-6
l=1.35e-6
m=2
spiceprefix=X}
C {devices/lab_pin.sym} 1650 -30 0 0 {name=p41 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1650 30 0 0 {name=p42 sig_type=std_logic lab=s1n}
T {m=2: bit 1} 1710 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1630 130 0 0 {name=M6
l=0.45u
w=1.3u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
as=0.442p
ad=0.442p
ps=3.28u
pd=3.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1650 100 0 1 {name=p43 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 1610 130 0 0 {name=p44 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1650 160 0 1 {name=p45 sig_type=std_logic lab=t1n}
C {devices/lab_pin.sym} 1650 130 0 1 {name=p46 sig_type=std_logic lab=vss}
T {m=2: bit 1} 1690 80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1730 0 0 0 {name=C12
model=cparasitic
spiceprefix=X
C=1f}
C {devices/lab_pin.sym} 1730 -30 0 0 {name=p47 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 1730 30 0 0 {name=p48 sig_type=std_logic lab=vss}
T {1f wire estimate} 1790 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1900 0 0 0 {name=C13
model=cap_cmim
w=1.35e-6
l=1.35e-6
m=4
spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=p49 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1900 30 0 0 {name=p50 sig_type=std_logic lab=s2n}
T {m=4: bit 2} 1960 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 130 0 0 {name=M7
l=0.45u
w=1.3u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X
as=0.442p
ad=0.442p
ps=3.28u
pd=3.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1900 100 0 1 {name=p51 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 1860 130 0 0 {name=p52 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1900 160 0 1 {name=p53 sig_type=std_logic lab=t2n}
C {devices/lab_pin.sym} 1900 130 0 1 {name=p54 sig_type=std_logic lab=vss}
T {m=4: bit 2} 1940 80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1980 0 0 0 {name=C14
model=cparasitic
spiceprefix=X
C=1f}
C {devices/lab_pin.sym} 1980 -30 0 0 {name=p55 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 1980 30 0 0 {name=p56 sig_type=std_logic lab=vss}
T {1f wire estimate} 2040 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2150 0 0 0 {name=C15
model=cap_cmim
w=1.35e-6
l=1.35e-6
m=8
spiceprefix=X}
C {devices/lab_pin.sym} 2150 -30 0 0 {name=p57 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2150 30 0 0 {name=p58 sig_type=std_logic lab=s3n}
T {m=8: bit 3} 2210 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2130 130 0 0 {name=M8
l=0.45u
w=1.3u
ng=1
m=8
model=sg13_hv_nmos
spiceprefix=X
as=0.442p
ad=0.442p
ps=3.28u
pd=3.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2150 100 0 1 {name=p59 sig_type=std_logic lab=s3n}
C {devices/lab_pin.sym} 2110 130 0 0 {name=p60 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 2150 160 0 1 {name=p61 sig_type=std_logic lab=t3n}
C {devices/lab_pin.sym} 2150 130 0 1 {name=p62 sig_type=std_logic lab=vss}
T {m=8: bit 3} 2190 80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2230 0 0 0 {name=C16
model=cparasitic
spiceprefix=X
C=2f}
C {devices/lab_pin.sym} 2230 -30 0 0 {name=p63 sig_type=std_logic lab=s3n}
C {devices/lab_pin.sym} 2230 30 0 0 {name=p64 sig_type=std_logic lab=vss}
T {2f wire estimate} 2290 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 0 0 0 {name=C17
model=cparasitic
spiceprefix=X
C=1f}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p65 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 0 30 0 0 {name=p66 sig_type=std_logic lab=vss}
T {1f wire estimate} 60 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=C18
model=cparasitic
spiceprefix=X
C=1f}
C {devices/lab_pin.sym} 0 170 0 0 {name=p67 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 0 230 0 0 {name=p68 sig_type=std_logic lab=vss}
T {1f wire estimate} 60 150 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -100 400 0 0 {name=C19
model=cparasitic
spiceprefix=X
C=5f}
C {devices/lab_pin.sym} -100 370 0 0 {name=p69 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} -100 430 0 0 {name=p70 sig_type=std_logic lab=vss}
T {5f wire estimate} -40 350 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -200 400 0 0 {name=C20
model=cparasitic
spiceprefix=X
C=5f}
C {devices/lab_pin.sym} -200 370 0 0 {name=p71 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} -200 430 0 0 {name=p72 sig_type=std_logic lab=vss}
T {5f wire estimate} -140 350 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -300 400 0 0 {name=C21
model=cparasitic
spiceprefix=X
C=5f}
C {devices/lab_pin.sym} -300 370 0 0 {name=p73 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} -300 430 0 0 {name=p74 sig_type=std_logic lab=vss}
T {5f wire estimate} -240 350 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -400 400 0 0 {name=C22
model=cparasitic
spiceprefix=X
C=5f}
C {devices/lab_pin.sym} -400 370 0 0 {name=p75 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} -400 430 0 0 {name=p76 sig_type=std_logic lab=vss}
T {5f wire estimate} -340 350 0 0 0.25 0.25 {}
T {Gate resistors: a switch turned off fast leaves its channel charge on the floating plate,
about -0.3 V, and the off bank then loads the ring by more than from its operating point,
so the rate after a band change depended on the codes before it (0.3 % on the ring alone
at tt, 0.1 % with these resistors). 25 kohm with the gates (about 20 fF at m=8, estimated)
turns each switch off over about 0.5 ns, so the charge drains to vss, and a band change
settles within the band trial's 3 ns. No current flows in them, and a held band's rate is unchanged.} -450 480 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} -100 650 0 0 {name=R1
w=0.5e-6
l=8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -100 620 0 0 {name=p84 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} -100 680 0 0 {name=p85 sig_type=std_logic lab=g0}
T {25k: 16 squares of rhigh} -60 600 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} -200 650 0 0 {name=R2
w=0.5e-6
l=8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -200 620 0 0 {name=p86 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} -200 680 0 0 {name=p87 sig_type=std_logic lab=g1}
C {sg13g2_pr/rhigh.sym} -300 650 0 0 {name=R3
w=0.5e-6
l=8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -300 620 0 0 {name=p88 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} -300 680 0 0 {name=p89 sig_type=std_logic lab=g2}
C {sg13g2_pr/rhigh.sym} -400 650 0 0 {name=R4
w=0.5e-6
l=8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -400 620 0 0 {name=p90 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} -400 680 0 0 {name=p91 sig_type=std_logic lab=g3}
T {Bleed resistors. An off switch leaves its capacitor's plate floating, and a plate charged up by the power-up ramp made the ring 1.5 % faster than one left at 0 V by a band change, so each plate returns to vss through 25k. They settle a plate within about 1 ns and draw no current in either state.} -450 800 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} -100 950 0 0 {name=R5
w=0.5e-6
l=8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -100 920 0 0 {name=p92 sig_type=std_logic lab=s0p}
C {devices/lab_pin.sym} -100 980 0 0 {name=p93 sig_type=std_logic lab=vss}
T {25k: 16 squares of rhigh, as the gate resistors; a longer one's own capacitance slowed the ring 3.8 %} -60 900 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} -200 950 0 0 {name=R6
w=0.5e-6
l=8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -200 920 0 0 {name=p94 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} -200 980 0 0 {name=p95 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} -300 950 0 0 {name=R7
w=0.5e-6
l=8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -300 920 0 0 {name=p96 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} -300 980 0 0 {name=p97 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} -400 950 0 0 {name=R8
w=0.5e-6
l=8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -400 920 0 0 {name=p98 sig_type=std_logic lab=s3p}
C {devices/lab_pin.sym} -400 980 0 0 {name=p99 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} -500 950 0 0 {name=R9
w=0.5e-6
l=8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -500 920 0 0 {name=p100 sig_type=std_logic lab=s0n}
C {devices/lab_pin.sym} -500 980 0 0 {name=p101 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} -600 950 0 0 {name=R10
w=0.5e-6
l=8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -600 920 0 0 {name=p102 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} -600 980 0 0 {name=p103 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} -700 950 0 0 {name=R11
w=0.5e-6
l=8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -700 920 0 0 {name=p104 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} -700 980 0 0 {name=p105 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} -800 950 0 0 {name=R12
w=0.5e-6
l=8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -800 920 0 0 {name=p106 sig_type=std_logic lab=s3n}
C {devices/lab_pin.sym} -800 980 0 0 {name=p107 sig_type=std_logic lab=vss}
T {series switches: each as the one above it, same m, so the bit's resistance is three times the ring bank's} 180 390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 230 0 0 {name=M9
l=0.45u
w=1.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.442p
ad=0.442p
ps=3.28u
pd=3.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 200 200 0 1 {name=p108 sig_type=std_logic lab=t0p}
C {devices/lab_pin.sym} 160 230 0 0 {name=p109 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 200 260 0 1 {name=p110 sig_type=std_logic lab=u0p}
C {devices/lab_pin.sym} 200 230 0 1 {name=p111 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 330 0 0 {name=M10
l=0.45u
w=1.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.442p
ad=0.442p
ps=3.28u
pd=3.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 200 300 0 1 {name=p112 sig_type=std_logic lab=u0p}
C {devices/lab_pin.sym} 160 330 0 0 {name=p113 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 200 360 0 1 {name=p114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 330 0 1 {name=p115 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 430 230 0 0 {name=M11
l=0.45u
w=1.3u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
as=0.442p
ad=0.442p
ps=3.28u
pd=3.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 450 200 0 1 {name=p116 sig_type=std_logic lab=t1p}
C {devices/lab_pin.sym} 410 230 0 0 {name=p117 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 450 260 0 1 {name=p118 sig_type=std_logic lab=u1p}
C {devices/lab_pin.sym} 450 230 0 1 {name=p119 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 430 330 0 0 {name=M12
l=0.45u
w=1.3u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
as=0.442p
ad=0.442p
ps=3.28u
pd=3.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 450 300 0 1 {name=p120 sig_type=std_logic lab=u1p}
C {devices/lab_pin.sym} 410 330 0 0 {name=p121 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 450 360 0 1 {name=p122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 330 0 1 {name=p123 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 230 0 0 {name=M13
l=0.45u
w=1.3u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X
as=0.442p
ad=0.442p
ps=3.28u
pd=3.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 700 200 0 1 {name=p124 sig_type=std_logic lab=t2p}
C {devices/lab_pin.sym} 660 230 0 0 {name=p125 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 700 260 0 1 {name=p126 sig_type=std_logic lab=u2p}
C {devices/lab_pin.sym} 700 230 0 1 {name=p127 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 330 0 0 {name=M14
l=0.45u
w=1.3u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X
as=0.442p
ad=0.442p
ps=3.28u
pd=3.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 700 300 0 1 {name=p128 sig_type=std_logic lab=u2p}
C {devices/lab_pin.sym} 660 330 0 0 {name=p129 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 700 360 0 1 {name=p130 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 330 0 1 {name=p131 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 930 230 0 0 {name=M15
l=0.45u
w=1.3u
ng=1
m=8
model=sg13_hv_nmos
spiceprefix=X
as=0.442p
ad=0.442p
ps=3.28u
pd=3.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 950 200 0 1 {name=p132 sig_type=std_logic lab=t3p}
C {devices/lab_pin.sym} 910 230 0 0 {name=p133 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 950 260 0 1 {name=p134 sig_type=std_logic lab=u3p}
C {devices/lab_pin.sym} 950 230 0 1 {name=p135 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 930 330 0 0 {name=M16
l=0.45u
w=1.3u
ng=1
m=8
model=sg13_hv_nmos
spiceprefix=X
as=0.442p
ad=0.442p
ps=3.28u
pd=3.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 950 300 0 1 {name=p136 sig_type=std_logic lab=u3p}
C {devices/lab_pin.sym} 910 330 0 0 {name=p137 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 950 360 0 1 {name=p138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 950 330 0 1 {name=p139 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 230 0 0 {name=M17
l=0.45u
w=1.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.442p
ad=0.442p
ps=3.28u
pd=3.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1400 200 0 1 {name=p140 sig_type=std_logic lab=t0n}
C {devices/lab_pin.sym} 1360 230 0 0 {name=p141 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 1400 260 0 1 {name=p142 sig_type=std_logic lab=u0n}
C {devices/lab_pin.sym} 1400 230 0 1 {name=p143 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 330 0 0 {name=M18
l=0.45u
w=1.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.442p
ad=0.442p
ps=3.28u
pd=3.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1400 300 0 1 {name=p144 sig_type=std_logic lab=u0n}
C {devices/lab_pin.sym} 1360 330 0 0 {name=p145 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 1400 360 0 1 {name=p146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 330 0 1 {name=p147 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1630 230 0 0 {name=M19
l=0.45u
w=1.3u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
as=0.442p
ad=0.442p
ps=3.28u
pd=3.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1650 200 0 1 {name=p148 sig_type=std_logic lab=t1n}
C {devices/lab_pin.sym} 1610 230 0 0 {name=p149 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1650 260 0 1 {name=p150 sig_type=std_logic lab=u1n}
C {devices/lab_pin.sym} 1650 230 0 1 {name=p151 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1630 330 0 0 {name=M20
l=0.45u
w=1.3u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
as=0.442p
ad=0.442p
ps=3.28u
pd=3.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1650 300 0 1 {name=p152 sig_type=std_logic lab=u1n}
C {devices/lab_pin.sym} 1610 330 0 0 {name=p153 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1650 360 0 1 {name=p154 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1650 330 0 1 {name=p155 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 230 0 0 {name=M21
l=0.45u
w=1.3u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X
as=0.442p
ad=0.442p
ps=3.28u
pd=3.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1900 200 0 1 {name=p156 sig_type=std_logic lab=t2n}
C {devices/lab_pin.sym} 1860 230 0 0 {name=p157 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1900 260 0 1 {name=p158 sig_type=std_logic lab=u2n}
C {devices/lab_pin.sym} 1900 230 0 1 {name=p159 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 330 0 0 {name=M22
l=0.45u
w=1.3u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X
as=0.442p
ad=0.442p
ps=3.28u
pd=3.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1900 300 0 1 {name=p160 sig_type=std_logic lab=u2n}
C {devices/lab_pin.sym} 1860 330 0 0 {name=p161 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1900 360 0 1 {name=p162 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 330 0 1 {name=p163 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2130 230 0 0 {name=M23
l=0.45u
w=1.3u
ng=1
m=8
model=sg13_hv_nmos
spiceprefix=X
as=0.442p
ad=0.442p
ps=3.28u
pd=3.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2150 200 0 1 {name=p164 sig_type=std_logic lab=t3n}
C {devices/lab_pin.sym} 2110 230 0 0 {name=p165 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 2150 260 0 1 {name=p166 sig_type=std_logic lab=u3n}
C {devices/lab_pin.sym} 2150 230 0 1 {name=p167 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2130 330 0 0 {name=M24
l=0.45u
w=1.3u
ng=1
m=8
model=sg13_hv_nmos
spiceprefix=X
as=0.442p
ad=0.442p
ps=3.28u
pd=3.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2150 300 0 1 {name=p168 sig_type=std_logic lab=u3n}
C {devices/lab_pin.sym} 2110 330 0 0 {name=p169 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 2150 360 0 1 {name=p170 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2150 330 0 1 {name=p171 sig_type=std_logic lab=vss}
