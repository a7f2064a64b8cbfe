v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=CLK}
C {opin.sym} -400 30 0 0 {name=p2 lab=P1}
C {opin.sym} -400 60 0 0 {name=p3 lab=P1B}
C {opin.sym} -400 90 0 0 {name=p4 lab=P1A}
C {opin.sym} -400 120 0 0 {name=p5 lab=P1AB}
C {opin.sym} -400 150 0 0 {name=p6 lab=P2}
C {opin.sym} -400 180 0 0 {name=p7 lab=P2B}
C {opin.sym} -400 210 0 0 {name=p8 lab=P2A}
C {opin.sym} -400 240 0 0 {name=p9 lab=P2AB}
C {opin.sym} -400 270 0 0 {name=p10 lab=STB}
C {iopin.sym} -400 300 0 0 {name=p11 lab=VDDD}
C {iopin.sym} -400 330 0 0 {name=p12 lab=VSSD}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 0 0 0 {name=x1 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 40 0 0 1 {name=l2 sig_type=std_logic lab=CLKB}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 60 0 0 {name=x2 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} -40 60 0 0 {name=l3 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 40 60 0 1 {name=l4 sig_type=std_logic lab=CLKD}
T {Each phase starts only after the other's loaded output has fallen and passed the feedback delay,} 200 -220 0 0 0.25 0.25 {}
T {so the gap is timed on the real edges. The feedback delay is an rppd and cmim RC, which spreads less over corners} 200 -190 0 0 0.25 0.25 {}
T {than delay cells: 1.10 ns at ff, 1.32 V, -40 C and 2.05 ns at slow_cold (delay cells alone gave 0.82 to 1.96 ns).} 200 -160 0 0 0.25 0.25 {}
T {39 kohm, 20 fF} 1160 140 0 0 0.25 0.25 {}
T {inv_2 restores the RC edge for the NOR} 1360 140 0 0 0.25 0.25 {}
T {sd3 ends P1A 0.3 to 0.7 ns before P1} 400 130 0 0 0.25 0.25 {}
T {P1, P1B: 32 input gates, about 0.8 pF each} 960 -40 0 0 0.25 0.25 {}
T {P1A, P1AB: top-plate gates, about 0.35 pF} 960 -10 0 0 0.25 0.25 {}
T {STB: 16 comparators, about 0.15 pF} 960 180 0 0 0.25 0.25 {}
T {phase 1} 200 -80 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 200 0 0 0 {name=x3 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 140 -20 0 0 {name=l5 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 140 20 0 0 {name=l6 sig_type=std_logic lab=FB2}
C {lab_pin.sym} 260 0 0 1 {name=l7 sig_type=std_logic lab=N1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 400 80 0 0 {name=x4 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 360 80 0 0 {name=l8 sig_type=std_logic lab=N1}
C {lab_pin.sym} 440 80 0 1 {name=l9 sig_type=std_logic lab=N1D}
C {sg13g2_stdcells/sg13g2_or2_2.sym} 600 60 0 0 {name=x5 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 540 40 0 0 {name=l10 sig_type=std_logic lab=N1}
C {lab_pin.sym} 540 80 0 0 {name=l11 sig_type=std_logic lab=N1D}
C {lab_pin.sym} 660 60 0 1 {name=l12 sig_type=std_logic lab=E1}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 800 -40 0 0 {name=x6 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 760 -40 0 0 {name=l13 sig_type=std_logic lab=N1}
C {lab_pin.sym} 840 -40 0 1 {name=l14 sig_type=std_logic lab=P1A}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 800 0 0 0 {name=x7 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 760 0 0 0 {name=l15 sig_type=std_logic lab=N1}
C {lab_pin.sym} 840 0 0 1 {name=l16 sig_type=std_logic lab=P1AB}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 800 60 0 0 {name=x8 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 760 60 0 0 {name=l17 sig_type=std_logic lab=E1}
C {lab_pin.sym} 840 60 0 1 {name=l18 sig_type=std_logic lab=P1}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 800 120 0 0 {name=x9 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 760 120 0 0 {name=l19 sig_type=std_logic lab=E1}
C {lab_pin.sym} 840 120 0 1 {name=l20 sig_type=std_logic lab=P1B}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 800 180 0 0 {name=x10 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 760 180 0 0 {name=l21 sig_type=std_logic lab=E1}
C {lab_pin.sym} 840 180 0 1 {name=l22 sig_type=std_logic lab=STB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 60 0 0 {name=x11 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 960 60 0 0 {name=l23 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1040 60 0 1 {name=l24 sig_type=std_logic lab=FB1_1}
C {sg13g2_pr/rppd.sym} 1200 90 0 0 {name=R1 w=0.5u l=76u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 60 0 1 {name=l25 sig_type=std_logic lab=FB1_1}
C {lab_pin.sym} 1200 120 0 1 {name=l26 sig_type=std_logic lab=FB1_2}
C {sg13g2_pr/cap_cmim.sym} 1300 90 0 0 {name=C1 model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 60 0 1 {name=l53 sig_type=std_logic lab=FB1_2}
C {lab_pin.sym} 1300 120 0 1 {name=l54 sig_type=std_logic lab=VSSD}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1400 60 0 0 {name=x12 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 1360 60 0 0 {name=l27 sig_type=std_logic lab=FB1_2}
C {lab_pin.sym} 1440 60 0 1 {name=l28 sig_type=std_logic lab=FB1}
T {P2, P2B: 16 DAC gate inputs and CMFB switches, about 0.15 pF} 960 460 0 0 0.25 0.25 {}
T {phase 2} 200 320 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 200 400 0 0 {name=x14 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 140 380 0 0 {name=l29 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 140 420 0 0 {name=l30 sig_type=std_logic lab=FB1}
C {lab_pin.sym} 260 400 0 1 {name=l31 sig_type=std_logic lab=N2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 400 480 0 0 {name=x15 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 360 480 0 0 {name=l32 sig_type=std_logic lab=N2}
C {lab_pin.sym} 440 480 0 1 {name=l33 sig_type=std_logic lab=N2D}
C {sg13g2_stdcells/sg13g2_or2_2.sym} 600 460 0 0 {name=x16 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 540 440 0 0 {name=l34 sig_type=std_logic lab=N2}
C {lab_pin.sym} 540 480 0 0 {name=l35 sig_type=std_logic lab=N2D}
C {lab_pin.sym} 660 460 0 1 {name=l36 sig_type=std_logic lab=E2}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 800 360 0 0 {name=x17 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 760 360 0 0 {name=l37 sig_type=std_logic lab=N2}
C {lab_pin.sym} 840 360 0 1 {name=l38 sig_type=std_logic lab=P2A}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 800 400 0 0 {name=x18 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 760 400 0 0 {name=l39 sig_type=std_logic lab=N2}
C {lab_pin.sym} 840 400 0 1 {name=l40 sig_type=std_logic lab=P2AB}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 800 460 0 0 {name=x19 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 760 460 0 0 {name=l41 sig_type=std_logic lab=E2}
C {lab_pin.sym} 840 460 0 1 {name=l42 sig_type=std_logic lab=P2}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 800 520 0 0 {name=x20 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 760 520 0 0 {name=l43 sig_type=std_logic lab=E2}
C {lab_pin.sym} 840 520 0 1 {name=l44 sig_type=std_logic lab=P2B}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 460 0 0 {name=x21 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 960 460 0 0 {name=l45 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1040 460 0 1 {name=l46 sig_type=std_logic lab=FB2_1}
C {sg13g2_pr/rppd.sym} 1200 490 0 0 {name=R2 w=0.5u l=76u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 460 0 1 {name=l47 sig_type=std_logic lab=FB2_1}
C {lab_pin.sym} 1200 520 0 1 {name=l48 sig_type=std_logic lab=FB2_2}
C {sg13g2_pr/cap_cmim.sym} 1300 490 0 0 {name=C2 model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 460 0 1 {name=l55 sig_type=std_logic lab=FB2_2}
C {lab_pin.sym} 1300 520 0 1 {name=l56 sig_type=std_logic lab=VSSD}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1400 460 0 0 {name=x22 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 1360 460 0 0 {name=l49 sig_type=std_logic lab=FB2_2}
C {lab_pin.sym} 1440 460 0 1 {name=l50 sig_type=std_logic lab=FB2}
