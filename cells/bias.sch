v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=IREF}
C {ipin.sym} -300 30 0 0 {name=p2 lab=MODE}
C {iopin.sym} -300 60 0 0 {name=p3 lab=IB1}
C {iopin.sym} -300 90 0 0 {name=p4 lab=IB2}
C {iopin.sym} -300 120 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -300 150 0 0 {name=p6 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=\{unit_l\} w=\{unit_w*2\} ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSSA}
T {IREF diode, two units} -40 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 l=\{unit_l\} w=\{unit_w*ib1_units\} ng=\{ib1_units\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 l=\{unit_l\} w=\{unit_w*ib1_wide_units\} ng=\{ib1_wide_units\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 sig_type=std_logic lab=WIDE1}
C {lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 520 30 0 1 {name=l11 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 520 0 0 1 {name=l12 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -120 0 0 {name=M3 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -150 0 1 {name=l13 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 480 -120 0 0 {name=l14 sig_type=std_logic lab=MODE}
C {lab_pin.sym} 520 -90 0 1 {name=l15 sig_type=std_logic lab=WIDE1}
C {lab_pin.sym} 520 -120 0 1 {name=l16 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M4 l=\{unit_l\} w=\{unit_w*ib2_units\} ng=\{ib2_units\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 820 30 0 1 {name=l19 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M5 l=\{unit_l\} w=\{unit_w*ib2_wide_units\} ng=\{ib2_wide_units\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 sig_type=std_logic lab=WIDE2}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1020 30 0 1 {name=l23 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1020 0 0 1 {name=l24 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -120 0 0 {name=M6 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -150 0 1 {name=l25 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 980 -120 0 0 {name=l26 sig_type=std_logic lab=MODE}
C {lab_pin.sym} 1020 -90 0 1 {name=l27 sig_type=std_logic lab=WIDE2}
C {lab_pin.sym} 1020 -120 0 1 {name=l28 sig_type=std_logic lab=VSSA}
T {one unit (a finger of unit_w by unit_l) carries IREF/2} 300 60 0 0 0.25 0.25 {}
T {1u/8u units run in strong inversion, so the mirror holds 2% with the output anywhere from 0.48 to 0.72 V} 300 90 0 0 0.25 0.25 {}
T {MODE switches add the wide-mode units, 15 mV drop at 15 uA} 500 -200 0 0 0.25 0.25 {}
