v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 30 0 0 {name=p2 lab=INN}
C {opin.sym} -400 60 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 90 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 120 0 0 {name=p5 lab=VCM}
C {iopin.sym} -400 150 0 0 {name=p6 lab=IBIAS}
C {ipin.sym} -400 180 0 0 {name=p7 lab=P1}
C {ipin.sym} -400 210 0 0 {name=p8 lab=P1B}
C {ipin.sym} -400 240 0 0 {name=p9 lab=P2}
C {ipin.sym} -400 270 0 0 {name=p10 lab=P2B}
C {ipin.sym} -400 360 0 0 {name=p13 lab=RST}
C {ipin.sym} -400 390 0 0 {name=p14 lab=RSTB}
C {iopin.sym} -400 300 0 0 {name=p11 lab=VDDA}
C {iopin.sym} -400 330 0 0 {name=p12 lab=VSSA}
T {BIAS} 0 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=MB1 l=0.5u w=\{8u*width_scale\} ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 -480 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -510 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 -480 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {IBIAS reference, 2 fingers of 4u/0.5u, 10 uA each at IBIAS = 20 uA} -20 -430 0 0 0.25 0.25 {}
T {int1 runs at width_scale 1 and IBIAS 20 uA, int2 at 0.5 and 10 uA, so both keep the same current densities} -20 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -480 0 0 {name=MB2 l=0.5u w=\{4u*width_scale\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -450 0 1 {name=l5 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 180 -480 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 -510 0 1 {name=l7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 -480 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -480 0 0 {name=MB3 l=1u w=\{4u*width_scale\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -510 0 1 {name=l9 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 380 -480 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 -450 0 1 {name=l11 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 420 -480 0 1 {name=l12 sig_type=std_logic lab=VSSA}
T {NMOS unit 4u/1u, long for mirror accuracy} 180 -430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -480 0 0 {name=MR5 l=0.5u w=\{8u*width_scale\} ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -450 0 1 {name=l13 sig_type=std_logic lab=VR}
C {lab_pin.sym} 580 -480 0 0 {name=l14 sig_type=std_logic lab=G}
C {lab_pin.sym} 620 -510 0 1 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 -480 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -480 0 0 {name=MR7 l=1u w=\{4u*width_scale\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -510 0 1 {name=l17 sig_type=std_logic lab=VR}
C {lab_pin.sym} 780 -480 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 -450 0 1 {name=l19 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 820 -480 0 1 {name=l20 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -480 0 0 {name=MR7C l=1u w=\{6u*width_scale\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -510 0 1 {name=l21 sig_type=std_logic lab=VR}
C {lab_pin.sym} 980 -480 0 0 {name=l22 sig_type=std_logic lab=VR}
C {lab_pin.sym} 1020 -450 0 1 {name=l23 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1020 -480 0 1 {name=l24 sig_type=std_logic lab=VSSA}
T {replica of 1/6 of one output stage sets the CMFB reference VR} 580 -430 0 0 0.25 0.25 {}
T {MR7C is 1.5 units because the replica drains sit near 0.35 V and the outputs at 0.6 V} 580 -400 0 0 0.25 0.25 {}
T {FIRST STAGE} 0 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=M0 l=1u w=\{40u*width_scale\} ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l25 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 -240 0 0 {name=l26 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 -210 0 1 {name=l27 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 -240 0 1 {name=l28 sig_type=std_logic lab=VSSA}
T {tail 10 units, 100 uA, its drain at 0.18 V at ss, -40 C} -20 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -240 0 0 {name=M1 l=0.3u w=\{pair_w*width_scale\} ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l29 sig_type=std_logic lab=D1}
C {lab_pin.sym} 180 -240 0 0 {name=l30 sig_type=std_logic lab=INP}
C {lab_pin.sym} 220 -210 0 1 {name=l31 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 -240 0 1 {name=l32 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -240 0 0 {name=M2 l=0.3u w=\{pair_w*width_scale\} ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l33 sig_type=std_logic lab=D2}
C {lab_pin.sym} 380 -240 0 0 {name=l34 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 -210 0 1 {name=l35 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 -240 0 1 {name=l36 sig_type=std_logic lab=VSSA}
T {input pair near weak inversion, gm/Id about 18. int1 takes pair_w 60u, three times the default, since its flicker noise reaches the modulator input directly} 180 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -240 0 0 {name=M3 l=\{load_l\} w=\{load_w*width_scale\} ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -210 0 1 {name=l37 sig_type=std_logic lab=D1}
C {lab_pin.sym} 580 -240 0 0 {name=l38 sig_type=std_logic lab=G}
C {lab_pin.sym} 620 -270 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 -240 0 1 {name=l40 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -240 0 0 {name=M4 l=\{load_l\} w=\{load_w*width_scale\} ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -210 0 1 {name=l41 sig_type=std_logic lab=D2}
C {lab_pin.sym} 780 -240 0 0 {name=l42 sig_type=std_logic lab=G}
C {lab_pin.sym} 820 -270 0 1 {name=l43 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 -240 0 1 {name=l44 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/rhigh.sym} 1000 -240 0 0 {name=RC1 w=0.5u l=\{110u*10p/(load_w*load_l)\} model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -270 0 1 {name=l45 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1000 -210 0 1 {name=l46 sig_type=std_logic lab=G}
C {sg13g2_pr/rhigh.sym} 1120 -240 0 0 {name=RC2 w=0.5u l=\{110u*10p/(load_w*load_l)\} model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -270 0 1 {name=l47 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1120 -210 0 1 {name=l48 sig_type=std_logic lab=G}
T {loads take their gate from the mean of D1 and D2, so the first stage needs no CMFB of its own} 580 -190 0 0 0.25 0.25 {}
T {300 kohm each at the 20u/0.5u loads, less for larger loads so the pole at G stays near 4 MHz. int1 takes 40u/1u loads, which refer a quarter of the flicker noise to the input} 580 -160 0 0 0.25 0.25 {}
T {SECOND STAGE} 0 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M5 l=0.5u w=\{48u*width_scale\} ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l49 sig_type=std_logic lab=OUTPD}
C {lab_pin.sym} -20 0 0 0 {name=l50 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 -30 0 1 {name=l51 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l52 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M6 l=0.5u w=\{48u*width_scale\} ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l53 sig_type=std_logic lab=OUTND}
C {lab_pin.sym} 180 0 0 0 {name=l54 sig_type=std_logic lab=D2}
C {lab_pin.sym} 220 -30 0 1 {name=l55 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 0 0 1 {name=l56 sig_type=std_logic lab=VDDA}
T {12 PMOS units, 120 uA. The 20u/0.5u loads are at the same current density, and the 40u/1u loads of int1 give about 8% less} -20 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M7 l=1u w=\{24u*width_scale\} ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l57 sig_type=std_logic lab=OUTPD}
C {lab_pin.sym} 380 0 0 0 {name=l58 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 30 0 1 {name=l59 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 420 0 0 1 {name=l60 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M8 l=1u w=\{24u*width_scale\} ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l61 sig_type=std_logic lab=OUTND}
C {lab_pin.sym} 580 0 0 0 {name=l62 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 30 0 1 {name=l63 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 0 0 1 {name=l64 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M7C l=1u w=\{24u*width_scale\} ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l65 sig_type=std_logic lab=OUTPD}
C {lab_pin.sym} 780 0 0 0 {name=l66 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 820 30 0 1 {name=l67 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 820 0 0 1 {name=l68 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M8C l=1u w=\{24u*width_scale\} ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l69 sig_type=std_logic lab=OUTND}
C {lab_pin.sym} 980 0 0 0 {name=l70 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1020 30 0 1 {name=l71 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1020 0 0 1 {name=l72 sig_type=std_logic lab=VSSA}
T {half of each sink is fixed, half follows the CMFB} 380 50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=RZ1 w=1u l=\{zero_l\} model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 130 0 1 {name=l73 sig_type=std_logic lab=D1}
C {lab_pin.sym} 0 190 0 1 {name=l74 sig_type=std_logic lab=Z1}
C {sg13g2_pr/rppd.sym} 120 160 0 0 {name=RZ2 w=1u l=\{zero_l\} model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 130 0 1 {name=l75 sig_type=std_logic lab=D2}
C {lab_pin.sym} 120 190 0 1 {name=l76 sig_type=std_logic lab=Z2}
C {sg13g2_pr/cap_cmim.sym} 240 160 0 0 {name=CC1 model=cap_cmim w=\{miller_side\} l=\{miller_side\} m=1 spiceprefix=X}
C {lab_pin.sym} 240 130 0 1 {name=l77 sig_type=std_logic lab=Z1}
C {lab_pin.sym} 240 190 0 1 {name=l78 sig_type=std_logic lab=OUTPD}
C {sg13g2_pr/cap_cmim.sym} 360 160 0 0 {name=CC2 model=cap_cmim w=\{miller_side\} l=\{miller_side\} m=1 spiceprefix=X}
C {lab_pin.sym} 360 130 0 1 {name=l79 sig_type=std_logic lab=Z2}
C {lab_pin.sym} 360 190 0 1 {name=l80 sig_type=std_logic lab=OUTND}
T {3 kohm zero, above 1/gm of M5 in both modes. int1 takes 2.4 kohm, because its wider pair has more gm and pushes the holding-phase crossover toward the output pole} -20 210 0 0 0.25 0.25 {}
T {miller_side 36u gives 2.0 pF for int1, 14u gives 0.3 pF for int2} -20 240 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 600 160 0 0 {name=RT1 w=10u l=5u model=rsil body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 130 0 1 {name=l81 sig_type=std_logic lab=OUTPD}
C {lab_pin.sym} 600 190 0 1 {name=l82 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/rsil.sym} 720 160 0 0 {name=RT2 w=10u l=5u model=rsil body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 130 0 1 {name=l83 sig_type=std_logic lab=OUTND}
C {lab_pin.sym} 720 190 0 1 {name=l84 sig_type=std_logic lab=OUTN}
T {4 ohm output straps, 10u/5u, where a loop-gain probe breaks both loops} 580 210 0 0 0.25 0.25 {}
T {COMMON-MODE FEEDBACK} 0 320 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CS1P model=cap_cmim w=\{11.5u*sqrt(width_scale)\} l=\{11.5u*sqrt(width_scale)\} m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l85 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 0 430 0 1 {name=l86 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 120 400 0 0 {name=CS1N model=cap_cmim w=\{11.5u*sqrt(width_scale)\} l=\{11.5u*sqrt(width_scale)\} m=1 spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l87 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 120 430 0 1 {name=l88 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 240 400 0 0 {name=CS2P model=cap_cmim w=\{8.1u*sqrt(width_scale)\} l=\{8.1u*sqrt(width_scale)\} m=1 spiceprefix=X}
C {lab_pin.sym} 240 370 0 1 {name=l89 sig_type=std_logic lab=BP}
C {lab_pin.sym} 240 430 0 1 {name=l90 sig_type=std_logic lab=AP}
C {sg13g2_pr/cap_cmim.sym} 360 400 0 0 {name=CS2N model=cap_cmim w=\{8.1u*sqrt(width_scale)\} l=\{8.1u*sqrt(width_scale)\} m=1 spiceprefix=X}
C {lab_pin.sym} 360 370 0 1 {name=l91 sig_type=std_logic lab=BN}
C {lab_pin.sym} 360 430 0 1 {name=l92 sig_type=std_logic lab=AN}
T {sense 200 fF and refresh 100 fF per side at width_scale 1} -20 450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l93 sig_type=std_logic lab=AP}
C {lab_pin.sym} -20 560 0 0 {name=l94 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 590 0 1 {name=l95 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 560 0 1 {name=l96 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 560 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 590 0 1 {name=l97 sig_type=std_logic lab=AP}
C {lab_pin.sym} 100 560 0 0 {name=l98 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 140 530 0 1 {name=l99 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 140 560 0 1 {name=l100 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 560 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 530 0 1 {name=l101 sig_type=std_logic lab=BP}
C {lab_pin.sym} 280 560 0 0 {name=l102 sig_type=std_logic lab=P1}
C {lab_pin.sym} 320 590 0 1 {name=l103 sig_type=std_logic lab=VR}
C {lab_pin.sym} 320 560 0 1 {name=l104 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 560 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 590 0 1 {name=l105 sig_type=std_logic lab=BP}
C {lab_pin.sym} 400 560 0 0 {name=l106 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 440 530 0 1 {name=l107 sig_type=std_logic lab=VR}
C {lab_pin.sym} 440 560 0 1 {name=l108 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 560 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l109 sig_type=std_logic lab=AN}
C {lab_pin.sym} 580 560 0 0 {name=l110 sig_type=std_logic lab=P1}
C {lab_pin.sym} 620 590 0 1 {name=l111 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 620 560 0 1 {name=l112 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 560 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 590 0 1 {name=l113 sig_type=std_logic lab=AN}
C {lab_pin.sym} 700 560 0 0 {name=l114 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 740 530 0 1 {name=l115 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 740 560 0 1 {name=l116 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 560 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 530 0 1 {name=l117 sig_type=std_logic lab=BN}
C {lab_pin.sym} 880 560 0 0 {name=l118 sig_type=std_logic lab=P1}
C {lab_pin.sym} 920 590 0 1 {name=l119 sig_type=std_logic lab=VR}
C {lab_pin.sym} 920 560 0 1 {name=l120 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 560 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 590 0 1 {name=l121 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1000 560 0 0 {name=l122 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1040 530 0 1 {name=l123 sig_type=std_logic lab=VR}
C {lab_pin.sym} 1040 560 0 1 {name=l124 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l125 sig_type=std_logic lab=AP}
C {lab_pin.sym} -20 720 0 0 {name=l126 sig_type=std_logic lab=P2}
C {lab_pin.sym} 20 750 0 1 {name=l127 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 720 0 1 {name=l128 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 720 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 750 0 1 {name=l129 sig_type=std_logic lab=AP}
C {lab_pin.sym} 100 720 0 0 {name=l130 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 140 690 0 1 {name=l131 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 140 720 0 1 {name=l132 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 720 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 690 0 1 {name=l133 sig_type=std_logic lab=BP}
C {lab_pin.sym} 280 720 0 0 {name=l134 sig_type=std_logic lab=P2}
C {lab_pin.sym} 320 750 0 1 {name=l135 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 320 720 0 1 {name=l136 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 720 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l137 sig_type=std_logic lab=BP}
C {lab_pin.sym} 400 720 0 0 {name=l138 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 440 690 0 1 {name=l139 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 440 720 0 1 {name=l140 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 720 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 690 0 1 {name=l141 sig_type=std_logic lab=AN}
C {lab_pin.sym} 580 720 0 0 {name=l142 sig_type=std_logic lab=P2}
C {lab_pin.sym} 620 750 0 1 {name=l143 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 620 720 0 1 {name=l144 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 720 0 0 {name=MP7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 750 0 1 {name=l145 sig_type=std_logic lab=AN}
C {lab_pin.sym} 700 720 0 0 {name=l146 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 740 690 0 1 {name=l147 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 740 720 0 1 {name=l148 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 720 0 0 {name=MN8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 690 0 1 {name=l149 sig_type=std_logic lab=BN}
C {lab_pin.sym} 880 720 0 0 {name=l150 sig_type=std_logic lab=P2}
C {lab_pin.sym} 920 750 0 1 {name=l151 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 920 720 0 1 {name=l152 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 720 0 0 {name=MP8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 750 0 1 {name=l153 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1000 720 0 0 {name=l154 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1040 690 0 1 {name=l155 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1040 720 0 1 {name=l156 sig_type=std_logic lab=VDDA}
T {refresh capacitors hold VCM - VR in phase 1 and join the sense capacitors in phase 2} -20 780 0 0 0.25 0.25 {}
T {RESET} 0 860 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 940 0 0 {name=MN9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l157 sig_type=std_logic lab=CMC}
C {lab_pin.sym} -20 940 0 0 {name=l158 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 970 0 1 {name=l159 sig_type=std_logic lab=VR}
C {lab_pin.sym} 20 940 0 1 {name=l160 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 940 0 0 {name=MP9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 970 0 1 {name=l161 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 100 940 0 0 {name=l162 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 140 910 0 1 {name=l163 sig_type=std_logic lab=VR}
C {lab_pin.sym} 140 940 0 1 {name=l164 sig_type=std_logic lab=VDDA}
T {reset holds CMC at the replica's VR, the value it settles to, so the common mode starts settled; the refresh alone takes about twenty cycles after a supply ramp} -20 1000 0 0 0.25 0.25 {}
