v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 30 0 0 {name=p2 lab=INN}
C {iopin.sym} -300 60 0 0 {name=p3 lab=TOPP}
C {iopin.sym} -300 90 0 0 {name=p4 lab=TOPN}
C {ipin.sym} -300 120 0 0 {name=p5 lab=VREFP}
C {ipin.sym} -300 150 0 0 {name=p6 lab=VREFN}
C {ipin.sym} -300 180 0 0 {name=p7 lab=P1}
C {ipin.sym} -300 210 0 0 {name=p8 lab=P1B}
C {ipin.sym} -300 240 0 0 {name=p9 lab=HI}
C {ipin.sym} -300 270 0 0 {name=p10 lab=HIB}
C {ipin.sym} -300 300 0 0 {name=p11 lab=LO}
C {ipin.sym} -300 330 0 0 {name=p12 lab=LOB}
C {iopin.sym} -300 360 0 0 {name=p13 lab=VDDA}
C {iopin.sym} -300 390 0 0 {name=p14 lab=VSSA}
T {P side} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN1 l=0.13u w=\{input_w\} ng=\{input_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 -70 0 1 {name=l3 sig_type=std_logic lab=BOTP}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -100 0 0 {name=MP1 l=0.13u w=\{input_w\} ng=\{input_ng\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -70 0 1 {name=l5 sig_type=std_logic lab=INP}
C {lab_pin.sym} 140 -100 0 0 {name=l6 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 180 -130 0 1 {name=l7 sig_type=std_logic lab=BOTP}
C {lab_pin.sym} 180 -100 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MN2 l=0.13u w=\{ref_w\} ng=\{ref_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l9 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 380 -100 0 0 {name=l10 sig_type=std_logic lab=HI}
C {lab_pin.sym} 420 -70 0 1 {name=l11 sig_type=std_logic lab=BOTP}
C {lab_pin.sym} 420 -100 0 1 {name=l12 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -100 0 0 {name=MP2 l=0.13u w=\{ref_w\} ng=\{ref_ng\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -70 0 1 {name=l13 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 540 -100 0 0 {name=l14 sig_type=std_logic lab=HIB}
C {lab_pin.sym} 580 -130 0 1 {name=l15 sig_type=std_logic lab=BOTP}
C {lab_pin.sym} 580 -100 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MN3 l=0.13u w=\{ref_w\} ng=\{ref_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l17 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 780 -100 0 0 {name=l18 sig_type=std_logic lab=LO}
C {lab_pin.sym} 820 -70 0 1 {name=l19 sig_type=std_logic lab=BOTP}
C {lab_pin.sym} 820 -100 0 1 {name=l20 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -100 0 0 {name=MP3 l=0.13u w=\{ref_w\} ng=\{ref_ng\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -70 0 1 {name=l21 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 940 -100 0 0 {name=l22 sig_type=std_logic lab=LOB}
C {lab_pin.sym} 980 -130 0 1 {name=l23 sig_type=std_logic lab=BOTP}
C {lab_pin.sym} 980 -100 0 1 {name=l24 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 1200 -100 0 0 {name=C1 model=cap_cmim w=\{cap_side\} l=\{cap_side\} m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 1 {name=l25 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1200 -70 0 1 {name=l26 sig_type=std_logic lab=BOTP}
T {N side} 0 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN4 l=0.13u w=\{input_w\} ng=\{input_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l27 sig_type=std_logic lab=INN}
C {lab_pin.sym} -20 200 0 0 {name=l28 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 230 0 1 {name=l29 sig_type=std_logic lab=BOTN}
C {lab_pin.sym} 20 200 0 1 {name=l30 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 200 0 0 {name=MP4 l=0.13u w=\{input_w\} ng=\{input_ng\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 230 0 1 {name=l31 sig_type=std_logic lab=INN}
C {lab_pin.sym} 140 200 0 0 {name=l32 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 180 170 0 1 {name=l33 sig_type=std_logic lab=BOTN}
C {lab_pin.sym} 180 200 0 1 {name=l34 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN5 l=0.13u w=\{ref_w\} ng=\{ref_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l35 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 380 200 0 0 {name=l36 sig_type=std_logic lab=HI}
C {lab_pin.sym} 420 230 0 1 {name=l37 sig_type=std_logic lab=BOTN}
C {lab_pin.sym} 420 200 0 1 {name=l38 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 200 0 0 {name=MP5 l=0.13u w=\{ref_w\} ng=\{ref_ng\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 230 0 1 {name=l39 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 540 200 0 0 {name=l40 sig_type=std_logic lab=HIB}
C {lab_pin.sym} 580 170 0 1 {name=l41 sig_type=std_logic lab=BOTN}
C {lab_pin.sym} 580 200 0 1 {name=l42 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MN6 l=0.13u w=\{ref_w\} ng=\{ref_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l43 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 780 200 0 0 {name=l44 sig_type=std_logic lab=LO}
C {lab_pin.sym} 820 230 0 1 {name=l45 sig_type=std_logic lab=BOTN}
C {lab_pin.sym} 820 200 0 1 {name=l46 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=MP6 l=0.13u w=\{ref_w\} ng=\{ref_ng\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l47 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 940 200 0 0 {name=l48 sig_type=std_logic lab=LOB}
C {lab_pin.sym} 980 170 0 1 {name=l49 sig_type=std_logic lab=BOTN}
C {lab_pin.sym} 980 200 0 1 {name=l50 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=C2 model=cap_cmim w=\{cap_side\} l=\{cap_side\} m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l51 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1200 230 0 1 {name=l52 sig_type=std_logic lab=BOTN}
T {input gates: worst near 0.58 V at ss, -40 C, 2.5 kohm with 30u (tau 1 ns at 300 fF)} 0 -60 0 0 0.3 0.3 {}
T {fingers at most 10u, wider PMOS fingers lose most of their mid-rail conductance} 0 -30 0 0 0.3 0.3 {}
T {reference gates at 10u: about 650 ohm to VREFP (PMOS) and 450 ohm to VREFN (NMOS)} 400 -190 0 0 0.3 0.3 {}
T {c1 (bottom plate) on the switches} 1200 -190 0 0 0.3 0.3 {}
T {14u: 296 fF, 5.72u: 50.0 fF} 1200 -160 0 0 0.3 0.3 {}
