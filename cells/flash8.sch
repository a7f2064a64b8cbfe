v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=VIN}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=VREFP}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=VREFN}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=STB}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=T0}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=T1}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=T2}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=T3}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=T4}
C {iopin.sym} -600 -130 0 0 {name=p10 lab=T5}
C {iopin.sym} -600 -100 0 0 {name=p11 lab=T6}
C {iopin.sym} -600 -70 0 0 {name=p12 lab=T7}
C {opin.sym} -600 -40 0 0 {name=p13 lab=D0}
C {opin.sym} -600 -10 0 0 {name=p14 lab=D1}
C {opin.sym} -600 20 0 0 {name=p15 lab=D2}
C {opin.sym} -600 50 0 0 {name=p16 lab=D3}
C {opin.sym} -600 80 0 0 {name=p17 lab=D4}
C {opin.sym} -600 110 0 0 {name=p18 lab=D5}
C {opin.sym} -600 140 0 0 {name=p19 lab=D6}
C {opin.sym} -600 170 0 0 {name=p20 lab=D7}
C {iopin.sym} -600 200 0 0 {name=p21 lab=VDDA}
C {iopin.sym} -600 230 0 0 {name=p22 lab=VSSA}
C {iopin.sym} -600 260 0 0 {name=p23 lab=VDDD}
C {iopin.sym} -600 290 0 0 {name=p24 lab=VSSD}
C {sg13g2_pr/rppd.sym} -300 300 0 0 {name=R0 w=1u l=3.6u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 270 0 0 {name=l1 sig_type=std_logic lab=T0}
C {lab_pin.sym} -300 330 0 0 {name=l2 sig_type=std_logic lab=VREFN}
C {sg13g2_pr/rppd.sym} -220 300 0 0 {name=R1 w=1u l=3.6u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} -220 270 0 0 {name=l3 sig_type=std_logic lab=T0}
C {lab_pin.sym} -220 330 0 0 {name=l4 sig_type=std_logic lab=VREFN}
C {sg13g2_pr/rppd.sym} -300 200 0 0 {name=R2 w=1u l=3.6u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 170 0 0 {name=l5 sig_type=std_logic lab=T1}
C {lab_pin.sym} -300 230 0 0 {name=l6 sig_type=std_logic lab=T0}
C {sg13g2_pr/rppd.sym} -300 100 0 0 {name=R3 w=1u l=3.6u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 70 0 0 {name=l7 sig_type=std_logic lab=T2}
C {lab_pin.sym} -300 130 0 0 {name=l8 sig_type=std_logic lab=T1}
C {sg13g2_pr/rppd.sym} -300 0 0 0 {name=R4 w=1u l=3.6u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -30 0 0 {name=l9 sig_type=std_logic lab=T3}
C {lab_pin.sym} -300 30 0 0 {name=l10 sig_type=std_logic lab=T2}
C {sg13g2_pr/rppd.sym} -300 -100 0 0 {name=R5 w=1u l=3.6u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -130 0 0 {name=l11 sig_type=std_logic lab=T4}
C {lab_pin.sym} -300 -70 0 0 {name=l12 sig_type=std_logic lab=T3}
C {sg13g2_pr/rppd.sym} -300 -200 0 0 {name=R6 w=1u l=3.6u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -230 0 0 {name=l13 sig_type=std_logic lab=T5}
C {lab_pin.sym} -300 -170 0 0 {name=l14 sig_type=std_logic lab=T4}
C {sg13g2_pr/rppd.sym} -300 -300 0 0 {name=R7 w=1u l=3.6u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -330 0 0 {name=l15 sig_type=std_logic lab=T6}
C {lab_pin.sym} -300 -270 0 0 {name=l16 sig_type=std_logic lab=T5}
C {sg13g2_pr/rppd.sym} -300 -400 0 0 {name=R8 w=1u l=3.6u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -430 0 0 {name=l17 sig_type=std_logic lab=T7}
C {lab_pin.sym} -300 -370 0 0 {name=l18 sig_type=std_logic lab=T6}
C {sg13g2_pr/rppd.sym} -300 -500 0 0 {name=R9 w=1u l=3.6u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -530 0 0 {name=l19 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} -300 -470 0 0 {name=l20 sig_type=std_logic lab=T7}
C {sg13g2_pr/rppd.sym} -220 -500 0 0 {name=R10 w=1u l=3.6u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} -220 -530 0 0 {name=l21 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} -220 -470 0 0 {name=l22 sig_type=std_logic lab=T7}
C {sg13g2_pr/cap_cmim.sym} -100 250 0 0 {name=C0 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} -100 220 0 0 {name=l23 sig_type=std_logic lab=T0}
C {lab_pin.sym} -100 280 0 0 {name=l24 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} -100 150 0 0 {name=C1 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} -100 120 0 0 {name=l25 sig_type=std_logic lab=T1}
C {lab_pin.sym} -100 180 0 0 {name=l26 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} -100 50 0 0 {name=C2 model=cap_cmim w=12u l=21.4u m=1 spiceprefix=X}
C {lab_pin.sym} -100 20 0 0 {name=l27 sig_type=std_logic lab=T2}
C {lab_pin.sym} -100 80 0 0 {name=l28 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} -100 -50 0 0 {name=C3 model=cap_cmim w=12u l=21.4u m=1 spiceprefix=X}
C {lab_pin.sym} -100 -80 0 0 {name=l29 sig_type=std_logic lab=T3}
C {lab_pin.sym} -100 -20 0 0 {name=l30 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} -100 -150 0 0 {name=C4 model=cap_cmim w=12u l=21.4u m=1 spiceprefix=X}
C {lab_pin.sym} -100 -180 0 0 {name=l31 sig_type=std_logic lab=T4}
C {lab_pin.sym} -100 -120 0 0 {name=l32 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} -100 -250 0 0 {name=C5 model=cap_cmim w=12u l=21.4u m=1 spiceprefix=X}
C {lab_pin.sym} -100 -280 0 0 {name=l33 sig_type=std_logic lab=T5}
C {lab_pin.sym} -100 -220 0 0 {name=l34 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} -100 -350 0 0 {name=C6 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} -100 -380 0 0 {name=l35 sig_type=std_logic lab=T6}
C {lab_pin.sym} -100 -320 0 0 {name=l36 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} -100 -450 0 0 {name=C7 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} -100 -480 0 0 {name=l37 sig_type=std_logic lab=T7}
C {lab_pin.sym} -100 -420 0 0 {name=l38 sig_type=std_logic lab=VSSA}
T {tap capacitors, about 0.2 pF, hold each tap within a few mV of the strobe kick} -40 280 0 0 0.2 0.2 {}
T {C2 to C5 about 0.38 pF, as 16 x 16 um in area but narrow enough for the column, because the kick at the middle taps is largest after a common-mode step} -40 300 0 0 0.2 0.2 {}
T {ladder unit, every segment the same; the end segments are two units in parallel} -420 400 0 0 0.2 0.2 {}
T {rppd 1 x 3.6 um, about 1 kOhm, 50 uA from the references per string} -420 420 0 0 0.2 0.2 {}
C {cells/comp_p.sym} 200 -400 0 0 {name=x0}
C {lab_pin.sym} 100 -400 0 0 {name=l39 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 100 -380 0 0 {name=l40 sig_type=std_logic lab=T0}
C {lab_pin.sym} 100 -360 0 0 {name=l41 sig_type=std_logic lab=STB}
C {lab_pin.sym} 300 -340 0 1 {name=l42 sig_type=std_logic lab=D0}
C {lab_pin.sym} 100 -320 0 0 {name=l43 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 100 -300 0 0 {name=l44 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 100 -280 0 0 {name=l45 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 100 -260 0 0 {name=l46 sig_type=std_logic lab=VSSD}
C {cells/comp_p.sym} 200 -200 0 0 {name=x1}
C {lab_pin.sym} 100 -200 0 0 {name=l47 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 100 -180 0 0 {name=l48 sig_type=std_logic lab=T1}
C {lab_pin.sym} 100 -160 0 0 {name=l49 sig_type=std_logic lab=STB}
C {lab_pin.sym} 300 -140 0 1 {name=l50 sig_type=std_logic lab=D1}
C {lab_pin.sym} 100 -120 0 0 {name=l51 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 100 -100 0 0 {name=l52 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 100 -80 0 0 {name=l53 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 100 -60 0 0 {name=l54 sig_type=std_logic lab=VSSD}
C {cells/comp_n.sym} 200 0 0 0 {name=x2}
C {lab_pin.sym} 100 0 0 0 {name=l55 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 100 20 0 0 {name=l56 sig_type=std_logic lab=T2}
C {lab_pin.sym} 100 40 0 0 {name=l57 sig_type=std_logic lab=STB}
C {lab_pin.sym} 300 60 0 1 {name=l58 sig_type=std_logic lab=D2}
C {lab_pin.sym} 100 80 0 0 {name=l59 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 100 100 0 0 {name=l60 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 100 120 0 0 {name=l61 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 100 140 0 0 {name=l62 sig_type=std_logic lab=VSSD}
C {cells/comp_n.sym} 200 200 0 0 {name=x3}
C {lab_pin.sym} 100 200 0 0 {name=l63 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 100 220 0 0 {name=l64 sig_type=std_logic lab=T3}
C {lab_pin.sym} 100 240 0 0 {name=l65 sig_type=std_logic lab=STB}
C {lab_pin.sym} 300 260 0 1 {name=l66 sig_type=std_logic lab=D3}
C {lab_pin.sym} 100 280 0 0 {name=l67 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 100 300 0 0 {name=l68 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 100 320 0 0 {name=l69 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 100 340 0 0 {name=l70 sig_type=std_logic lab=VSSD}
C {cells/comp_n.sym} 200 400 0 0 {name=x4}
C {lab_pin.sym} 100 400 0 0 {name=l71 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 100 420 0 0 {name=l72 sig_type=std_logic lab=T4}
C {lab_pin.sym} 100 440 0 0 {name=l73 sig_type=std_logic lab=STB}
C {lab_pin.sym} 300 460 0 1 {name=l74 sig_type=std_logic lab=D4}
C {lab_pin.sym} 100 480 0 0 {name=l75 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 100 500 0 0 {name=l76 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 100 520 0 0 {name=l77 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 100 540 0 0 {name=l78 sig_type=std_logic lab=VSSD}
C {cells/comp_n.sym} 200 600 0 0 {name=x5}
C {lab_pin.sym} 100 600 0 0 {name=l79 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 100 620 0 0 {name=l80 sig_type=std_logic lab=T5}
C {lab_pin.sym} 100 640 0 0 {name=l81 sig_type=std_logic lab=STB}
C {lab_pin.sym} 300 660 0 1 {name=l82 sig_type=std_logic lab=D5}
C {lab_pin.sym} 100 680 0 0 {name=l83 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 100 700 0 0 {name=l84 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 100 720 0 0 {name=l85 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 100 740 0 0 {name=l86 sig_type=std_logic lab=VSSD}
C {cells/comp_n.sym} 200 800 0 0 {name=x6}
C {lab_pin.sym} 100 800 0 0 {name=l87 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 100 820 0 0 {name=l88 sig_type=std_logic lab=T6}
C {lab_pin.sym} 100 840 0 0 {name=l89 sig_type=std_logic lab=STB}
C {lab_pin.sym} 300 860 0 1 {name=l90 sig_type=std_logic lab=D6}
C {lab_pin.sym} 100 880 0 0 {name=l91 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 100 900 0 0 {name=l92 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 100 920 0 0 {name=l93 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 100 940 0 0 {name=l94 sig_type=std_logic lab=VSSD}
C {cells/comp_n.sym} 200 1000 0 0 {name=x7}
C {lab_pin.sym} 100 1000 0 0 {name=l95 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 100 1020 0 0 {name=l96 sig_type=std_logic lab=T7}
C {lab_pin.sym} 100 1040 0 0 {name=l97 sig_type=std_logic lab=STB}
C {lab_pin.sym} 300 1060 0 1 {name=l98 sig_type=std_logic lab=D7}
C {lab_pin.sym} 100 1080 0 0 {name=l99 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 100 1100 0 0 {name=l100 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 100 1120 0 0 {name=l101 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 100 1140 0 0 {name=l102 sig_type=std_logic lab=VSSD}
T {PMOS input at the two lowest taps, NMOS input from 0.525 V up, for headroom at 1.08 V and -40 C} 100 1250 0 0 0.2 0.2 {}
