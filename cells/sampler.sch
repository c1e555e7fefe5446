v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampler} -40 -220 0 0 0.6 0.6 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=mux_p}
C {ipin.sym} -400 40 0 0 {name=p1 lab=mux_n}
C {ipin.sym} -400 80 0 0 {name=p2 lab=ref_p}
C {ipin.sym} -400 120 0 0 {name=p3 lab=ref_n}
C {ipin.sym} -400 160 0 0 {name=p4 lab=strim5}
C {ipin.sym} -400 200 0 0 {name=p5 lab=strim4}
C {ipin.sym} -400 240 0 0 {name=p6 lab=strim3}
C {ipin.sym} -400 280 0 0 {name=p7 lab=strim2}
C {ipin.sym} -400 320 0 0 {name=p8 lab=strim1}
C {ipin.sym} -400 360 0 0 {name=p9 lab=strim0}
C {opin.sym} -400 400 0 0 {name=p10 lab=early}
C {ipin.sym} -400 440 0 0 {name=p11 lab=vbn}
C {iopin.sym} -400 480 0 0 {name=p12 lab=vcc}
C {iopin.sym} -400 520 0 0 {name=p13 lab=vddl}
C {iopin.sym} -400 560 0 0 {name=p14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=p15 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=p16 sig_type=std_logic lab=mux_p}
C {lab_pin.sym} 20 30 0 1 {name=p17 sig_type=std_logic lab=de_p}
C {lab_pin.sym} 20 0 0 1 {name=p18 sig_type=std_logic lab=vss}
T {follower, only its base loads the mux node} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 -30 0 1 {name=p19 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 340 0 0 0 {name=p20 sig_type=std_logic lab=mux_n}
C {lab_pin.sym} 380 30 0 1 {name=p21 sig_type=std_logic lab=de_n}
C {lab_pin.sym} 380 0 0 1 {name=p22 sig_type=std_logic lab=vss}
T {follower, only its base loads the mux node} 300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R1 w=0.5e-6 l=29.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 0 {name=p23 sig_type=std_logic lab=de_p}
C {lab_pin.sym} 720 30 0 0 {name=p24 sig_type=std_logic lab=dt_p}
T {15 k over 22.5 k: latch inputs at 0.94 V} 660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=R2 w=0.5e-6 l=29.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -30 0 0 {name=p25 sig_type=std_logic lab=de_n}
C {lab_pin.sym} 1080 30 0 0 {name=p26 sig_type=std_logic lab=dt_n}
T {15 k over 22.5 k: latch inputs at 0.94 V} 1020 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=C7 model=cap_cmim w=2.9e-6 l=2.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=p27 sig_type=std_logic lab=de_p}
C {lab_pin.sym} 1440 30 0 0 {name=p28 sig_type=std_logic lab=dt_p}
T {13 fF, about compensates the divider} 1380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C8 model=cap_cmim w=2.9e-6 l=2.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=p29 sig_type=std_logic lab=de_n}
C {lab_pin.sym} 1800 30 0 0 {name=p30 sig_type=std_logic lab=dt_n}
T {matches C7} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2160 0 0 0 {name=R3 w=0.5e-6 l=44.09e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 -30 0 0 {name=p31 sig_type=std_logic lab=dt_p}
C {lab_pin.sym} 2160 30 0 0 {name=p32 sig_type=std_logic lab=vss}
T {22.5 k, 40 uA in the follower} 2100 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 0 0 0 {name=R4 w=0.5e-6 l=44.09e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 -30 0 0 {name=p33 sig_type=std_logic lab=dt_n}
C {lab_pin.sym} 2520 30 0 0 {name=p34 sig_type=std_logic lab=vss}
T {matches R3} 2460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 240 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 210 0 1 {name=p35 sig_type=std_logic lab=rn}
C {lab_pin.sym} -20 240 0 0 {name=p36 sig_type=std_logic lab=ref_p}
C {lab_pin.sym} 20 270 0 1 {name=p37 sig_type=std_logic lab=rt}
C {lab_pin.sym} 20 240 0 1 {name=p38 sig_type=std_logic lab=vss}
T {Nx=1, the mux reference pair} -60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 240 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 210 0 1 {name=p39 sig_type=std_logic lab=rp}
C {lab_pin.sym} 340 240 0 0 {name=p40 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 380 270 0 1 {name=p41 sig_type=std_logic lab=rt}
C {lab_pin.sym} 380 240 0 1 {name=p42 sig_type=std_logic lab=vss}
T {Nx=1, the mux reference pair} 300 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 240 0 0 {name=R5 w=1e-6 l=11.32e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 210 0 0 {name=p43 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 720 270 0 0 {name=p44 sig_type=std_logic lab=rp}
T {2.98 k: the mux load scaled to one unit} 660 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 240 0 0 {name=R6 w=1e-6 l=11.32e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 210 0 0 {name=p45 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1080 270 0 0 {name=p46 sig_type=std_logic lab=rn}
T {matches R5} 1020 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 240 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1460 210 0 1 {name=p47 sig_type=std_logic lab=rt}
C {lab_pin.sym} 1420 240 0 0 {name=p48 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1460 270 0 1 {name=p49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 240 0 1 {name=p50 sig_type=std_logic lab=vss}
T {1 unit: the mux's six at a sixth, same 350 mV} 1380 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 240 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 210 0 1 {name=p51 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1780 240 0 0 {name=p52 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1820 270 0 1 {name=p53 sig_type=std_logic lab=ce_p}
C {lab_pin.sym} 1820 240 0 1 {name=p54 sig_type=std_logic lab=vss}
T {follower} 1740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2160 240 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2180 210 0 1 {name=p55 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2140 240 0 0 {name=p56 sig_type=std_logic lab=rn}
C {lab_pin.sym} 2180 270 0 1 {name=p57 sig_type=std_logic lab=ce_n}
C {lab_pin.sym} 2180 240 0 1 {name=p58 sig_type=std_logic lab=vss}
T {follower} 2100 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2520 240 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2540 210 0 1 {name=p59 sig_type=std_logic lab=ce_p}
C {lab_pin.sym} 2500 240 0 0 {name=p60 sig_type=std_logic lab=ce_p}
C {lab_pin.sym} 2540 270 0 1 {name=p285 sig_type=std_logic lab=ct_p}
C {lab_pin.sym} 2540 240 0 1 {name=p286 sig_type=std_logic lab=vss}
T {diode: a second Vbe, pair gates near 0.7 V} 2460 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 480 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 450 0 1 {name=p61 sig_type=std_logic lab=ce_n}
C {lab_pin.sym} -20 480 0 0 {name=p62 sig_type=std_logic lab=ce_n}
C {lab_pin.sym} 20 510 0 1 {name=p287 sig_type=std_logic lab=ct_n}
C {lab_pin.sym} 20 480 0 1 {name=p288 sig_type=std_logic lab=vss}
T {matches Q7} -60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 480 0 0 {name=M30 model=sg13_hv_nmos spiceprefix=X w=2.5u l=1u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1100 450 0 1 {name=p67 sig_type=std_logic lab=ct_p}
C {lab_pin.sym} 1060 480 0 0 {name=p68 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1100 510 0 1 {name=p289 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 480 0 1 {name=p290 sig_type=std_logic lab=vss}
T {quarter unit, 30 uA; an eighth loses trim range} 1020 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 480 0 0 {name=M31 model=sg13_hv_nmos spiceprefix=X w=2.5u l=1u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1460 450 0 1 {name=p69 sig_type=std_logic lab=ct_n}
C {lab_pin.sym} 1420 480 0 0 {name=p70 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1460 510 0 1 {name=p291 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 480 0 1 {name=p292 sig_type=std_logic lab=vss}
T {matches M30} 1380 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 480 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 450 0 1 {name=p71 sig_type=std_logic lab=c2c}
C {lab_pin.sym} 1780 480 0 0 {name=p72 sig_type=std_logic lab=ct_p}
C {lab_pin.sym} 1820 510 0 1 {name=p73 sig_type=std_logic lab=ct}
C {lab_pin.sym} 1820 480 0 1 {name=p74 sig_type=std_logic lab=vss}
T {2u, light on c2c} 1740 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 480 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2180 450 0 1 {name=p75 sig_type=std_logic lab=cm}
C {lab_pin.sym} 2140 480 0 0 {name=p76 sig_type=std_logic lab=ct_n}
C {lab_pin.sym} 2180 510 0 1 {name=p77 sig_type=std_logic lab=ct}
C {lab_pin.sym} 2180 480 0 1 {name=p78 sig_type=std_logic lab=vss}
T {matches M2} 2100 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 480 0 0 {name=M4 model=sg13_lv_pmos spiceprefix=X w=0.7u l=0.13u ng=1 m=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2540 510 0 1 {name=p79 sig_type=std_logic lab=cm}
C {lab_pin.sym} 2500 480 0 0 {name=p80 sig_type=std_logic lab=cm}
C {lab_pin.sym} 2540 450 0 1 {name=p81 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 2540 480 0 1 {name=p82 sig_type=std_logic lab=vddl}
T {0.7u: a light, quick mirror; wider slows c2c} 2460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=M5 model=sg13_lv_pmos spiceprefix=X w=0.7u l=0.13u ng=1 m=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 750 0 1 {name=p83 sig_type=std_logic lab=c2c}
C {lab_pin.sym} -20 720 0 0 {name=p84 sig_type=std_logic lab=cm}
C {lab_pin.sym} 20 690 0 1 {name=p85 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 20 720 0 1 {name=p86 sig_type=std_logic lab=vddl}
T {matches M4} -60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 720 0 0 {name=M6 model=sg13_hv_nmos spiceprefix=X w=30u l=1u ng=6 m=1 as=7.2p ad=5.7p ps=42.88u pd=32.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 690 0 1 {name=p87 sig_type=std_logic lab=ct}
C {lab_pin.sym} 340 720 0 0 {name=p88 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380 750 0 1 {name=p89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 720 0 1 {name=p90 sig_type=std_logic lab=vss}
T {3 units, in triode: the mirror sets about 130 uA} 300 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 720 0 0 {name=M7 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 690 0 1 {name=p91 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 700 720 0 0 {name=p92 sig_type=std_logic lab=c2c}
C {lab_pin.sym} 740 750 0 1 {name=p93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 720 0 1 {name=p94 sig_type=std_logic lab=vss}
T {skewed for the rising ck0, light on c2c} 660 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 720 0 0 {name=M8 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1100 750 0 1 {name=p95 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 1060 720 0 0 {name=p96 sig_type=std_logic lab=c2c}
C {lab_pin.sym} 1100 690 0 1 {name=p97 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1100 720 0 1 {name=p98 sig_type=std_logic lab=vddl}
T {4u: a sharp rising ck0, trips high on c2c} 1020 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 720 0 0 {name=M9 model=sg13_lv_nmos spiceprefix=X w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1460 690 0 1 {name=p99 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 1420 720 0 0 {name=p100 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 1460 750 0 1 {name=p101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 720 0 1 {name=p102 sig_type=std_logic lab=vss}
T {3u pulls the trim node down, sets the step against the sharper ck0} 1380 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 720 0 0 {name=M10 model=sg13_lv_pmos spiceprefix=X w=2.5u l=0.13u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 750 0 1 {name=p103 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 1780 720 0 0 {name=p104 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 1820 690 0 1 {name=p105 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1820 720 0 1 {name=p106 sig_type=std_logic lab=vddl}
T {2.5u recharges the full trim load in a half period} 1740 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 720 0 0 {name=M11 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2180 690 0 1 {name=p107 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2140 720 0 0 {name=p108 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 2180 750 0 1 {name=p109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 720 0 1 {name=p110 sig_type=std_logic lab=vss}
T {skewed for the rising latch clock} 2100 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 720 0 0 {name=M12 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2540 750 0 1 {name=p111 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2500 720 0 0 {name=p112 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 2540 690 0 1 {name=p113 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 2540 720 0 1 {name=p114 sig_type=std_logic lab=vddl}
T {skewed for the rising latch clock} 2460 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=C1 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=p115 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 0 990 0 0 {name=p116 sig_type=std_logic lab=tx0}
T {1 units of 2 fF} -60 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 960 0 0 {name=M13 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 930 0 1 {name=p117 sig_type=std_logic lab=tx0}
C {lab_pin.sym} 340 960 0 0 {name=p118 sig_type=std_logic lab=strim0}
C {lab_pin.sym} 380 990 0 1 {name=p119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 960 0 1 {name=p120 sig_type=std_logic lab=vss}
T {0.5u a unit, 10 ps with its capacitor} 300 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 960 0 0 {name=C2 model=cap_cmim w=1.14e-6 l=1.14e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 720 930 0 0 {name=p121 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 720 990 0 0 {name=p122 sig_type=std_logic lab=tx1}
T {2 units of 2 fF} 660 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 960 0 0 {name=M14 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1100 930 0 1 {name=p123 sig_type=std_logic lab=tx1}
C {lab_pin.sym} 1060 960 0 0 {name=p124 sig_type=std_logic lab=strim1}
C {lab_pin.sym} 1100 990 0 1 {name=p125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 960 0 1 {name=p126 sig_type=std_logic lab=vss}
T {0.5u a unit, 10 ps with its capacitor} 1020 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 960 0 0 {name=C3 model=cap_cmim w=1.14e-6 l=1.14e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1440 930 0 0 {name=p127 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 1440 990 0 0 {name=p128 sig_type=std_logic lab=tx2}
T {4 units of 2 fF} 1380 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 960 0 0 {name=M15 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 930 0 1 {name=p129 sig_type=std_logic lab=tx2}
C {lab_pin.sym} 1780 960 0 0 {name=p130 sig_type=std_logic lab=strim2}
C {lab_pin.sym} 1820 990 0 1 {name=p131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 960 0 1 {name=p132 sig_type=std_logic lab=vss}
T {0.5u a unit, 10 ps with its capacitor} 1740 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2160 960 0 0 {name=C4 model=cap_cmim w=1.14e-6 l=1.14e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 2160 930 0 0 {name=p133 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 2160 990 0 0 {name=p134 sig_type=std_logic lab=tx3}
T {8 units of 2 fF} 2100 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 960 0 0 {name=M16 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2540 930 0 1 {name=p135 sig_type=std_logic lab=tx3}
C {lab_pin.sym} 2500 960 0 0 {name=p136 sig_type=std_logic lab=strim3}
C {lab_pin.sym} 2540 990 0 1 {name=p137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 960 0 1 {name=p138 sig_type=std_logic lab=vss}
T {0.5u a unit, 10 ps with its capacitor} 2460 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C5 model=cap_cmim w=1.14e-6 l=1.14e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=p139 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 0 1230 0 0 {name=p140 sig_type=std_logic lab=tx4}
T {16 units of 2 fF} -60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1200 0 0 {name=M17 model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 1170 0 1 {name=p141 sig_type=std_logic lab=tx4}
C {lab_pin.sym} 340 1200 0 0 {name=p142 sig_type=std_logic lab=strim4}
C {lab_pin.sym} 380 1230 0 1 {name=p143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1200 0 1 {name=p144 sig_type=std_logic lab=vss}
T {0.5u a unit, 10 ps with its capacitor} 300 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 1200 0 0 {name=C6 model=cap_cmim w=1.14e-6 l=1.14e-6 m=30 spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=p145 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 720 1230 0 0 {name=p146 sig_type=std_logic lab=tx5}
T {30 units, not 32: delay grows faster than the load} 660 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1200 0 0 {name=M18 model=sg13_lv_nmos spiceprefix=X w=16u l=0.13u ng=8 m=1 as=3.64p ad=3.04p ps=23.64u pd=19.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1100 1170 0 1 {name=p147 sig_type=std_logic lab=tx5}
C {lab_pin.sym} 1060 1200 0 0 {name=p148 sig_type=std_logic lab=strim5}
C {lab_pin.sym} 1100 1230 0 1 {name=p149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1200 0 1 {name=p150 sig_type=std_logic lab=vss}
T {0.5u a unit, 10 ps with its capacitor} 1020 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1200 0 0 {name=M19 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1460 1170 0 1 {name=p151 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1420 1200 0 0 {name=p152 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1460 1230 0 1 {name=p153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 1200 0 1 {name=p154 sig_type=std_logic lab=vss}
T {tail} 1380 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=M20 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 1170 0 1 {name=p155 sig_type=std_logic lab=di_n}
C {lab_pin.sym} 1780 1200 0 0 {name=p156 sig_type=std_logic lab=dt_p}
C {lab_pin.sym} 1820 1230 0 1 {name=p157 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1820 1200 0 1 {name=p158 sig_type=std_logic lab=vss}
T {input pair} 1740 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1200 0 0 {name=M21 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2180 1170 0 1 {name=p159 sig_type=std_logic lab=di_p}
C {lab_pin.sym} 2140 1200 0 0 {name=p160 sig_type=std_logic lab=dt_n}
C {lab_pin.sym} 2180 1230 0 1 {name=p161 sig_type=std_logic lab=cs}
C {lab_pin.sym} 2180 1200 0 1 {name=p162 sig_type=std_logic lab=vss}
T {input pair} 2100 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1200 0 0 {name=M22 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2540 1170 0 1 {name=p163 sig_type=std_logic lab=sa_n}
C {lab_pin.sym} 2500 1200 0 0 {name=p164 sig_type=std_logic lab=sa_p}
C {lab_pin.sym} 2540 1230 0 1 {name=p165 sig_type=std_logic lab=di_n}
C {lab_pin.sym} 2540 1200 0 1 {name=p166 sig_type=std_logic lab=vss}
T {latch} 2460 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=M23 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1410 0 1 {name=p167 sig_type=std_logic lab=sa_p}
C {lab_pin.sym} -20 1440 0 0 {name=p168 sig_type=std_logic lab=sa_n}
C {lab_pin.sym} 20 1470 0 1 {name=p169 sig_type=std_logic lab=di_p}
C {lab_pin.sym} 20 1440 0 1 {name=p170 sig_type=std_logic lab=vss}
T {latch} -60 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1440 0 0 {name=M24 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 1470 0 1 {name=p171 sig_type=std_logic lab=sa_n}
C {lab_pin.sym} 340 1440 0 0 {name=p172 sig_type=std_logic lab=sa_p}
C {lab_pin.sym} 380 1410 0 1 {name=p173 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 380 1440 0 1 {name=p174 sig_type=std_logic lab=vddl}
T {latch} 300 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1440 0 0 {name=M25 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 1470 0 1 {name=p175 sig_type=std_logic lab=sa_p}
C {lab_pin.sym} 700 1440 0 0 {name=p176 sig_type=std_logic lab=sa_n}
C {lab_pin.sym} 740 1410 0 1 {name=p177 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 740 1440 0 1 {name=p178 sig_type=std_logic lab=vddl}
T {latch} 660 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1440 0 0 {name=M26 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1100 1470 0 1 {name=p179 sig_type=std_logic lab=sa_n}
C {lab_pin.sym} 1060 1440 0 0 {name=p180 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1100 1410 0 1 {name=p181 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1100 1440 0 1 {name=p182 sig_type=std_logic lab=vddl}
T {reset} 1020 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1440 0 0 {name=M27 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1460 1470 0 1 {name=p183 sig_type=std_logic lab=sa_p}
C {lab_pin.sym} 1420 1440 0 0 {name=p184 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1460 1410 0 1 {name=p185 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1460 1440 0 1 {name=p186 sig_type=std_logic lab=vddl}
T {reset} 1380 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1440 0 0 {name=M28 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 1470 0 1 {name=p187 sig_type=std_logic lab=di_n}
C {lab_pin.sym} 1780 1440 0 0 {name=p188 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1820 1410 0 1 {name=p189 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1820 1440 0 1 {name=p190 sig_type=std_logic lab=vddl}
T {reset} 1740 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1440 0 0 {name=M29 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2180 1470 0 1 {name=p191 sig_type=std_logic lab=di_p}
C {lab_pin.sym} 2140 1440 0 0 {name=p192 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2180 1410 0 1 {name=p193 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 2180 1440 0 1 {name=p194 sig_type=std_logic lab=vddl}
T {reset} 2100 1500 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2520 1440 0 0 {name=x1 VDD=vddl VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2460 1420 0 0 {name=p195 sig_type=std_logic lab=sa_n}
C {lab_pin.sym} 2460 1460 0 0 {name=p196 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2580 1440 0 1 {name=p197 sig_type=std_logic lab=q}
T {sa_n low sets early} 2460 1500 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 1680 0 0 {name=x2 VDD=vddl VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 1660 0 0 {name=p198 sig_type=std_logic lab=sa_p}
C {lab_pin.sym} -60 1700 0 0 {name=p199 sig_type=std_logic lab=q}
C {lab_pin.sym} 60 1680 0 1 {name=p200 sig_type=std_logic lab=qb}
T {holds through the reset phase} -60 1740 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 360 1680 0 0 {name=x3 VDD=vddl VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 320 1680 0 0 {name=p201 sig_type=std_logic lab=q}
C {lab_pin.sym} 400 1680 0 1 {name=p202 sig_type=std_logic lab=early}
T {drives the controller} 300 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 1680 0 0 {name=C20 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 720 1650 0 0 {name=p203 sig_type=std_logic lab=mux_p}
C {lab_pin.sym} 720 1710 0 0 {name=p204 sig_type=std_logic lab=vss}
T {wire} 660 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 1680 0 0 {name=C21 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 1080 1650 0 0 {name=p205 sig_type=std_logic lab=mux_n}
C {lab_pin.sym} 1080 1710 0 0 {name=p206 sig_type=std_logic lab=vss}
T {wire} 1020 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 1680 0 0 {name=C22 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 1440 1650 0 0 {name=p207 sig_type=std_logic lab=ref_p}
C {lab_pin.sym} 1440 1710 0 0 {name=p208 sig_type=std_logic lab=vss}
T {wire} 1380 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1680 0 0 {name=C23 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 1800 1650 0 0 {name=p209 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 1800 1710 0 0 {name=p210 sig_type=std_logic lab=vss}
T {wire} 1740 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2160 1680 0 0 {name=C24 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 2160 1650 0 0 {name=p211 sig_type=std_logic lab=de_p}
C {lab_pin.sym} 2160 1710 0 0 {name=p212 sig_type=std_logic lab=vss}
T {wire} 2100 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 1680 0 0 {name=C25 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 2520 1650 0 0 {name=p213 sig_type=std_logic lab=de_n}
C {lab_pin.sym} 2520 1710 0 0 {name=p214 sig_type=std_logic lab=vss}
T {wire} 2460 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1920 0 0 {name=C26 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 0 1890 0 0 {name=p215 sig_type=std_logic lab=dt_p}
C {lab_pin.sym} 0 1950 0 0 {name=p216 sig_type=std_logic lab=vss}
T {wire} -60 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 1920 0 0 {name=C27 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 360 1890 0 0 {name=p217 sig_type=std_logic lab=dt_n}
C {lab_pin.sym} 360 1950 0 0 {name=p218 sig_type=std_logic lab=vss}
T {wire} 300 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 1920 0 0 {name=C28 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 720 1890 0 0 {name=p219 sig_type=std_logic lab=rp}
C {lab_pin.sym} 720 1950 0 0 {name=p220 sig_type=std_logic lab=vss}
T {wire} 660 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 1920 0 0 {name=C29 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 1080 1890 0 0 {name=p221 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1080 1950 0 0 {name=p222 sig_type=std_logic lab=vss}
T {wire} 1020 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 1920 0 0 {name=C30 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 1440 1890 0 0 {name=p223 sig_type=std_logic lab=rt}
C {lab_pin.sym} 1440 1950 0 0 {name=p224 sig_type=std_logic lab=vss}
T {wire} 1380 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1920 0 0 {name=C31 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 1800 1890 0 0 {name=p225 sig_type=std_logic lab=ce_p}
C {lab_pin.sym} 1800 1950 0 0 {name=p226 sig_type=std_logic lab=vss}
T {wire} 1740 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2160 1920 0 0 {name=C32 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 2160 1890 0 0 {name=p227 sig_type=std_logic lab=ce_n}
C {lab_pin.sym} 2160 1950 0 0 {name=p228 sig_type=std_logic lab=vss}
T {wire} 2100 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 1920 0 0 {name=C33 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 2520 1890 0 0 {name=p229 sig_type=std_logic lab=ct_p}
C {lab_pin.sym} 2520 1950 0 0 {name=p230 sig_type=std_logic lab=vss}
T {wire} 2460 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2160 0 0 {name=C34 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 0 2130 0 0 {name=p231 sig_type=std_logic lab=ct_n}
C {lab_pin.sym} 0 2190 0 0 {name=p232 sig_type=std_logic lab=vss}
T {wire} -60 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 2160 0 0 {name=C35 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 360 2130 0 0 {name=p233 sig_type=std_logic lab=ct}
C {lab_pin.sym} 360 2190 0 0 {name=p234 sig_type=std_logic lab=vss}
T {wire} 300 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 2160 0 0 {name=C36 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 720 2130 0 0 {name=p235 sig_type=std_logic lab=cm}
C {lab_pin.sym} 720 2190 0 0 {name=p236 sig_type=std_logic lab=vss}
T {wire} 660 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 2160 0 0 {name=C37 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 1080 2130 0 0 {name=p237 sig_type=std_logic lab=c2c}
C {lab_pin.sym} 1080 2190 0 0 {name=p238 sig_type=std_logic lab=vss}
T {wire} 1020 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 2160 0 0 {name=C38 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 1440 2130 0 0 {name=p239 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 1440 2190 0 0 {name=p240 sig_type=std_logic lab=vss}
T {wire} 1380 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 2160 0 0 {name=C39 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 1800 2130 0 0 {name=p241 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 1800 2190 0 0 {name=p242 sig_type=std_logic lab=vss}
T {wire} 1740 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2160 2160 0 0 {name=C40 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 2160 2130 0 0 {name=p243 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2160 2190 0 0 {name=p244 sig_type=std_logic lab=vss}
T {wire} 2100 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 2160 0 0 {name=C41 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 2520 2130 0 0 {name=p245 sig_type=std_logic lab=cs}
C {lab_pin.sym} 2520 2190 0 0 {name=p246 sig_type=std_logic lab=vss}
T {wire} 2460 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=C42 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 0 2370 0 0 {name=p247 sig_type=std_logic lab=di_n}
C {lab_pin.sym} 0 2430 0 0 {name=p248 sig_type=std_logic lab=vss}
T {wire} -60 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 2400 0 0 {name=C43 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 360 2370 0 0 {name=p249 sig_type=std_logic lab=di_p}
C {lab_pin.sym} 360 2430 0 0 {name=p250 sig_type=std_logic lab=vss}
T {wire} 300 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 2400 0 0 {name=C44 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 720 2370 0 0 {name=p251 sig_type=std_logic lab=sa_n}
C {lab_pin.sym} 720 2430 0 0 {name=p252 sig_type=std_logic lab=vss}
T {wire} 660 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 2400 0 0 {name=C45 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 1080 2370 0 0 {name=p253 sig_type=std_logic lab=sa_p}
C {lab_pin.sym} 1080 2430 0 0 {name=p254 sig_type=std_logic lab=vss}
T {wire} 1020 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 2400 0 0 {name=C46 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 1440 2370 0 0 {name=p255 sig_type=std_logic lab=q}
C {lab_pin.sym} 1440 2430 0 0 {name=p256 sig_type=std_logic lab=vss}
T {wire} 1380 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 2400 0 0 {name=C47 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 1800 2370 0 0 {name=p257 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1800 2430 0 0 {name=p258 sig_type=std_logic lab=vss}
T {wire} 1740 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2160 2400 0 0 {name=C48 model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 2160 2370 0 0 {name=p259 sig_type=std_logic lab=early}
C {lab_pin.sym} 2160 2430 0 0 {name=p260 sig_type=std_logic lab=vss}
T {wire} 2100 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 2400 0 0 {name=C49 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 2520 2370 0 0 {name=p261 sig_type=std_logic lab=tx0}
C {lab_pin.sym} 2520 2430 0 0 {name=p262 sig_type=std_logic lab=vss}
T {wire} 2460 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2640 0 0 {name=C50 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 0 2610 0 0 {name=p263 sig_type=std_logic lab=tx1}
C {lab_pin.sym} 0 2670 0 0 {name=p264 sig_type=std_logic lab=vss}
T {wire} -60 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 2640 0 0 {name=C51 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 360 2610 0 0 {name=p265 sig_type=std_logic lab=tx2}
C {lab_pin.sym} 360 2670 0 0 {name=p266 sig_type=std_logic lab=vss}
T {wire} 300 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 2640 0 0 {name=C52 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 720 2610 0 0 {name=p267 sig_type=std_logic lab=tx3}
C {lab_pin.sym} 720 2670 0 0 {name=p268 sig_type=std_logic lab=vss}
T {wire} 660 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 2640 0 0 {name=C53 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 1080 2610 0 0 {name=p269 sig_type=std_logic lab=tx4}
C {lab_pin.sym} 1080 2670 0 0 {name=p270 sig_type=std_logic lab=vss}
T {wire} 1020 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 2640 0 0 {name=C54 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 1440 2610 0 0 {name=p271 sig_type=std_logic lab=tx5}
C {lab_pin.sym} 1440 2670 0 0 {name=p272 sig_type=std_logic lab=vss}
T {wire} 1380 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 2640 0 0 {name=C55 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 1800 2610 0 0 {name=p273 sig_type=std_logic lab=strim0}
C {lab_pin.sym} 1800 2670 0 0 {name=p274 sig_type=std_logic lab=vss}
T {wire} 1740 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2160 2640 0 0 {name=C56 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 2160 2610 0 0 {name=p275 sig_type=std_logic lab=strim1}
C {lab_pin.sym} 2160 2670 0 0 {name=p276 sig_type=std_logic lab=vss}
T {wire} 2100 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 2640 0 0 {name=C57 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 2520 2610 0 0 {name=p277 sig_type=std_logic lab=strim2}
C {lab_pin.sym} 2520 2670 0 0 {name=p278 sig_type=std_logic lab=vss}
T {wire} 2460 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2880 0 0 {name=C58 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 0 2850 0 0 {name=p279 sig_type=std_logic lab=strim3}
C {lab_pin.sym} 0 2910 0 0 {name=p280 sig_type=std_logic lab=vss}
T {wire} -60 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 2880 0 0 {name=C59 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 360 2850 0 0 {name=p281 sig_type=std_logic lab=strim4}
C {lab_pin.sym} 360 2910 0 0 {name=p282 sig_type=std_logic lab=vss}
T {wire} 300 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 2880 0 0 {name=C60 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 720 2850 0 0 {name=p283 sig_type=std_logic lab=strim5}
C {lab_pin.sym} 720 2910 0 0 {name=p284 sig_type=std_logic lab=vss}
T {wire} 660 2940 0 0 0.2 0.2 {}
