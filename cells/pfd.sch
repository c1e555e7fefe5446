v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: armed tri-state PFD} -100 -400 0 0 0.6 0.6 {}
C {devices/ipin.sym} -300 -270 0 0 {name=p1001 lab=ref_cmos}
C {devices/ipin.sym} -300 -240 0 0 {name=p1002 lab=ring_cmos}
C {devices/ipin.sym} -300 -210 0 0 {name=p1003 lab=arm}
C {devices/opin.sym} -300 -180 0 0 {name=p1004 lab=up}
C {devices/opin.sym} -300 -150 0 0 {name=p1005 lab=dn}
C {devices/opin.sym} -300 -120 0 0 {name=p1006 lab=ref_first}
C {devices/iopin.sym} -300 -90 0 0 {name=p1007 lab=vddl}
C {devices/iopin.sym} -300 -60 0 0 {name=p1008 lab=vss}
T {edge flops} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=x1 VDD=vddl VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -90 -20 0 0 {name=l1 sig_type=std_logic lab=ref_cmos}
C {devices/lab_pin.sym} -90 0 0 0 {name=l2 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} -90 20 0 0 {name=l3 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 90 -20 0 1 {name=l4 sig_type=std_logic lab=qu}
C {devices/lab_pin.sym} 90 0 0 1 {name=l5 sig_type=std_logic lab=qu_n}
T {D at arm: an edge counts only while armed, and one while disarmed loads 0} -60 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 420 0 0 0 {name=x2 VDD=vddl VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 330 -20 0 0 {name=l6 sig_type=std_logic lab=ring_cmos}
C {devices/lab_pin.sym} 330 0 0 0 {name=l7 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 330 20 0 0 {name=l8 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 510 -20 0 1 {name=l9 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 510 0 0 1 {name=l10 sig_type=std_logic lab=qd_n}
T {same as the reference flop} 360 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 840 0 0 0 {name=x3 VDD=vddl VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 780 -20 0 0 {name=l11 sig_type=std_logic lab=qu_n}
C {devices/lab_pin.sym} 780 20 0 0 {name=l12 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 900 0 0 1 {name=l13 sig_type=std_logic lab=up}
T {x2: drives the pump input; gated by rst, so the flop's 260 ps clear adds no width} 780 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1260 0 0 0 {name=x4 VDD=vddl VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1200 -20 0 0 {name=l14 sig_type=std_logic lab=qd_n}
C {devices/lab_pin.sym} 1200 20 0 0 {name=l15 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l16 sig_type=std_logic lab=dn}
T {same as the up gate} 1200 -70 0 0 0.2 0.2 {}
T {reset path} 0 480 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 600 0 0 {name=x5 VDD=vddl VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -60 580 0 0 {name=l17 sig_type=std_logic lab=qu}
C {devices/lab_pin.sym} -60 620 0 0 {name=l18 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 60 600 0 1 {name=l19 sig_type=std_logic lab=both_n}
T {both edges seen} -60 530 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 420 600 0 0 {name=x6 VDD=vddl VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 380 600 0 0 {name=l20 sig_type=std_logic lab=both_n}
C {devices/lab_pin.sym} 460 600 0 1 {name=l21 sig_type=std_logic lab=both_dly_n}
T {reset delay: 400 ps overlap, so the pump's 2.5 V switch path is fully on and linear} 360 530 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 840 600 0 0 {name=x7 VDD=vddl VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 780 580 0 0 {name=l22 sig_type=std_logic lab=arm_fall_n}
C {devices/lab_pin.sym} 780 620 0 0 {name=l23 sig_type=std_logic lab=both_dly_n}
C {devices/lab_pin.sym} 900 600 0 1 {name=l24 sig_type=std_logic lab=rst}
T {clear after both edges, or once after arm falls; never held by arm} 780 530 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1260 600 0 0 {name=x8 VDD=vddl VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1220 600 0 0 {name=l25 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l26 sig_type=std_logic lab=rst_n}
T {reset polarity for the flops} 1200 530 0 0 0.2 0.2 {}
T {clear after arm falls} 0 720 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 800 0 0 {name=x11 VDD=vddl VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -40 800 0 0 {name=l71 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 40 800 0 1 {name=l72 sig_type=std_logic lab=arm_n}
T {The flops are not held in reset while arm is low, because arm's release through reset recovery took about 600 ps at ss and both flops then set together. A lone edge's pulse ends here instead.} -60 850 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 420 800 0 0 {name=x12 VDD=vddl VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 380 800 0 0 {name=l73 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 460 800 0 1 {name=l74 sig_type=std_logic lab=arm_dly}
T {pulse width, as long as the reset delay} 360 760 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 840 800 0 0 {name=x13 VDD=vddl VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 780 780 0 0 {name=l75 sig_type=std_logic lab=arm_n}
C {devices/lab_pin.sym} 780 820 0 0 {name=l76 sig_type=std_logic lab=arm_dly}
C {devices/lab_pin.sym} 900 800 0 1 {name=l77 sig_type=std_logic lab=arm_fall_n}
T {low from arm's fall until the delayed arm falls} 780 760 0 0 0.2 0.2 {}
T {first-edge flop} 0 1080 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 1200 0 0 {name=x9 VDD=vddl VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -90 1180 0 0 {name=l27 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} -90 1200 0 0 {name=l28 sig_type=std_logic lab=qu}
C {devices/lab_pin.sym} -90 1220 0 0 {name=l29 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 90 1180 0 1 {name=l30 sig_type=std_logic lab=ref_first}
C {devices/lab_pin.sym} 90 1200 0 1 {name=l31 sig_type=std_logic lab=ref_first_n}
T {samples up on the ring edge; resolves beyond its setup time, about 100 ps} -60 1130 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 420 1200 0 0 {name=x10 VDD=vddl VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 330 1180 0 0 {name=l32 sig_type=std_logic lab=qu}
C {devices/lab_pin.sym} 330 1200 0 0 {name=l33 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 330 1220 0 0 {name=l34 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 510 1180 0 1 {name=l35 sig_type=std_logic lab=ring_first}
C {devices/lab_pin.sym} 510 1200 0 1 {name=l36 sig_type=std_logic lab=ring_first_n}
T {mirror flop: equal loads on qu and qd} 360 1130 0 0 0.2 0.2 {}
T {wire loads} 0 1680 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=CP1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l37 sig_type=std_logic lab=ref_cmos}
C {devices/lab_pin.sym} 0 1830 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 1800 0 0 {name=CP2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l39 sig_type=std_logic lab=ring_cmos}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 1800 0 0 {name=CP3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 840 1770 0 1 {name=l41 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 840 1830 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 1800 0 0 {name=CP4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1260 1770 0 1 {name=l43 sig_type=std_logic lab=qu}
C {devices/lab_pin.sym} 1260 1830 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 1800 0 0 {name=CP5 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1680 1770 0 1 {name=l45 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 1680 1830 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 1800 0 0 {name=CP6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2100 1770 0 1 {name=l47 sig_type=std_logic lab=qu_n}
C {devices/lab_pin.sym} 2100 1830 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2060 0 0 {name=CP7 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 2030 0 1 {name=l49 sig_type=std_logic lab=qd_n}
C {devices/lab_pin.sym} 0 2090 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 2060 0 0 {name=CP8 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 420 2030 0 1 {name=l51 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 420 2090 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 2060 0 0 {name=CP9 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 840 2030 0 1 {name=l53 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 840 2090 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 2060 0 0 {name=CP10 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1260 2030 0 1 {name=l55 sig_type=std_logic lab=both_n}
C {devices/lab_pin.sym} 1260 2090 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 2060 0 0 {name=CP11 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1680 2030 0 1 {name=l57 sig_type=std_logic lab=both_dly_n}
C {devices/lab_pin.sym} 1680 2090 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 2060 0 0 {name=CP12 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2100 2030 0 1 {name=l59 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2100 2090 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2320 0 0 {name=CP13 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 2290 0 1 {name=l61 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 0 2350 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 2320 0 0 {name=CP14 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 420 2290 0 1 {name=l63 sig_type=std_logic lab=ref_first}
C {devices/lab_pin.sym} 420 2350 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 2320 0 0 {name=CP15 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 840 2290 0 1 {name=l65 sig_type=std_logic lab=ref_first_n}
C {devices/lab_pin.sym} 840 2350 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 2320 0 0 {name=CP16 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1260 2290 0 1 {name=l67 sig_type=std_logic lab=ring_first}
C {devices/lab_pin.sym} 1260 2350 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 2320 0 0 {name=CP17 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1680 2290 0 1 {name=l69 sig_type=std_logic lab=ring_first_n}
C {devices/lab_pin.sym} 1680 2350 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 2320 0 0 {name=CP18 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2100 2290 0 1 {name=l78 sig_type=std_logic lab=arm_n}
C {devices/lab_pin.sym} 2100 2350 0 1 {name=l79 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2580 0 0 {name=CP19 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 2550 0 1 {name=l80 sig_type=std_logic lab=arm_dly}
C {devices/lab_pin.sym} 0 2610 0 1 {name=l81 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 2580 0 0 {name=CP20 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 420 2550 0 1 {name=l82 sig_type=std_logic lab=arm_fall_n}
C {devices/lab_pin.sym} 420 2610 0 1 {name=l83 sig_type=std_logic lab=vss}
