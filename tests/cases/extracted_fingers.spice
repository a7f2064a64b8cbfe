* Written for tests/test_merge_fingers.py: a pair of four fingers each, drain and
* source alternating as Magic writes an interdigitated row, one dummy on a rail,
* one dummy beside the pair with its gate on the rail, and a wire capacitor.
.subckt pair INP INN OUTP OUTN TAIL VSSA
X0 OUTP INP TAIL VSSA sg13_lv_nmos ad=0.38p pd=2.38u as=0.53p ps=3.26u w=4u l=0.5u pre_layout=0
X1 TAIL INP OUTP VSSA sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=4u l=0.5u pre_layout=0
X2 OUTP INP TAIL VSSA sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=4u l=0.5u pre_layout=0
X3 TAIL INP OUTP VSSA sg13_lv_nmos ad=0.53p pd=3.26u as=0.38p ps=2.38u w=4u l=0.5u pre_layout=0
X4 OUTN INN TAIL VSSA sg13_lv_nmos ad=0.38p pd=2.38u as=0.53p ps=3.26u w=4u l=0.5u pre_layout=0
X5 OUTN INN TAIL VSSA sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=4u l=0.5u pre_layout=0
X6 VSSA VSSA VSSA VSSA sg13_lv_nmos ad=0.76p pd=4.38u as=12.0p ps=96.0u w=4u l=0.5u pre_layout=0
X7 OUTN VSSA VSSA VSSA sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=4u l=0.5u pre_layout=0
X8 OUTN INN TAIL VSSA sg13_lv_nmos ad=0.38p pd=2.38u
+ as=0.38p ps=2.38u w=4u l=1u pre_layout=0
Cw0 OUTP OUTN 1.5e-16
.ends pair
