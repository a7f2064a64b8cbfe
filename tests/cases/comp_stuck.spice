* Written for tests/test_comp_bench.py: a flash8 whose comparators are kit tie cells,
* so every output stays low.
.subckt flash8 VIN VREFP VREFN STB T0 T1 T2 T3 T4 T5 T6 T7 D0 D1 D2 D3 D4 D5 D6 D7 VDDA VSSA VDDD VSSD
x0 D0 VDDD VSSD sg13g2_tielo
x1 D1 VDDD VSSD sg13g2_tielo
x2 D2 VDDD VSSD sg13g2_tielo
x3 D3 VDDD VSSD sg13g2_tielo
x4 D4 VDDD VSSD sg13g2_tielo
x5 D5 VDDD VSSD sg13g2_tielo
x6 D6 VDDD VSSD sg13g2_tielo
x7 D7 VDDD VSSD sg13g2_tielo
.ends
