v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=VIN}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=VREF}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=STB}
C {opin.sym} -400 -110 0 0 {name=p4 lab=Q}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=VSSA}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=VDDD}
C {iopin.sym} -400 10 0 0 {name=p8 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=STB}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSSA}
T {tail, long so the pair stays saturated at ff, 1.32 V and 105 C} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -150 0 0 {name=M1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 -180 0 1 {name=l5 sig_type=std_logic lab=XP}
C {lab_pin.sym} -170 -150 0 0 {name=l6 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -130 -120 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -130 -150 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {input pair, area for offset} -210 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -150 0 0 {name=M2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -180 0 1 {name=l9 sig_type=std_logic lab=XN}
C {lab_pin.sym} 130 -150 0 0 {name=l10 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 170 -120 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 170 -150 0 1 {name=l12 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -300 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 -330 0 1 {name=l13 sig_type=std_logic lab=OA}
C {lab_pin.sym} -170 -300 0 0 {name=l14 sig_type=std_logic lab=OB}
C {lab_pin.sym} -130 -270 0 1 {name=l15 sig_type=std_logic lab=XP}
C {lab_pin.sym} -130 -300 0 1 {name=l16 sig_type=std_logic lab=VSSA}
T {latch pair, area for offset} -210 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -300 0 0 {name=M4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -330 0 1 {name=l17 sig_type=std_logic lab=OB}
C {lab_pin.sym} 130 -300 0 0 {name=l18 sig_type=std_logic lab=OA}
C {lab_pin.sym} 170 -270 0 1 {name=l19 sig_type=std_logic lab=XN}
C {lab_pin.sym} 170 -300 0 1 {name=l20 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -450 0 0 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -480 0 1 {name=l21 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -170 -450 0 0 {name=l22 sig_type=std_logic lab=OB}
C {lab_pin.sym} -130 -420 0 1 {name=l23 sig_type=std_logic lab=OA}
C {lab_pin.sym} -130 -450 0 1 {name=l24 sig_type=std_logic lab=VDDA}
T {latch pair, area for offset} -210 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -450 0 0 {name=M6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -480 0 1 {name=l25 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 130 -450 0 0 {name=l26 sig_type=std_logic lab=OA}
C {lab_pin.sym} 170 -420 0 1 {name=l27 sig_type=std_logic lab=OB}
C {lab_pin.sym} 170 -450 0 1 {name=l28 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} -350 -450 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -330 -480 0 1 {name=l29 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -370 -450 0 0 {name=l30 sig_type=std_logic lab=STB}
C {lab_pin.sym} -330 -420 0 1 {name=l31 sig_type=std_logic lab=OA}
C {lab_pin.sym} -330 -450 0 1 {name=l32 sig_type=std_logic lab=VDDA}
T {reset, minimum} -410 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -450 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -480 0 1 {name=l33 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 330 -450 0 0 {name=l34 sig_type=std_logic lab=STB}
C {lab_pin.sym} 370 -420 0 1 {name=l35 sig_type=std_logic lab=OB}
C {lab_pin.sym} 370 -450 0 1 {name=l36 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} -350 -150 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -330 -180 0 1 {name=l37 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -370 -150 0 0 {name=l38 sig_type=std_logic lab=STB}
C {lab_pin.sym} -330 -120 0 1 {name=l39 sig_type=std_logic lab=XP}
C {lab_pin.sym} -330 -150 0 1 {name=l40 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -150 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -180 0 1 {name=l41 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 330 -150 0 0 {name=l42 sig_type=std_logic lab=STB}
C {lab_pin.sym} 370 -120 0 1 {name=l43 sig_type=std_logic lab=XN}
C {lab_pin.sym} 370 -150 0 1 {name=l44 sig_type=std_logic lab=VDDA}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 -300 0 0 {name=x1 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 560 -300 0 0 {name=l45 sig_type=std_logic lab=OA}
C {lab_pin.sym} 640 -300 0 1 {name=l46 sig_type=std_logic lab=NA}
T {output buffers, equal load on OA and OB} 540 -260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 -150 0 0 {name=x2 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 560 -150 0 0 {name=l47 sig_type=std_logic lab=OB}
C {lab_pin.sym} 640 -150 0 1 {name=l48 sig_type=std_logic lab=NB}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 850 -300 0 0 {name=x3 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 790 -320 0 0 {name=l49 sig_type=std_logic lab=NB}
C {lab_pin.sym} 790 -280 0 0 {name=l50 sig_type=std_logic lab=QB}
C {lab_pin.sym} 910 -300 0 1 {name=l51 sig_type=std_logic lab=Q}
T {SR latch, holds Q through the reset} 790 -260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 850 -150 0 0 {name=x4 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 790 -170 0 0 {name=l52 sig_type=std_logic lab=NA}
C {lab_pin.sym} 790 -130 0 0 {name=l53 sig_type=std_logic lab=Q}
C {lab_pin.sym} 910 -150 0 1 {name=l54 sig_type=std_logic lab=QB}
