v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @cap_side=14u @input_w=30u @input_ng=3 @ref_w=10u @ref_ng=1 @symname cap_side=@cap_side input_w=@input_w input_ng=@input_ng ref_w=@ref_w ref_ng=@ref_ng"
template="name=x1 cap_side=14u input_w=30u input_ng=3 ref_w=10u ref_ng=1"
extra="cap_side input_w input_ng ref_w ref_ng"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 200 100 200 {}
L 4 -100 -20 -100 200 {}
L 4 100 -20 100 200 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=INP dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=INN dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=TOPP dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=TOPN dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=VREFP dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=VREFN dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=P1 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=P1B dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=HI dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=HIB dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=LO dir=in}
B 5 -122.5 177.5 -117.5 182.5 {name=LOB dir=in}
B 5 117.5 37.5 122.5 42.5 {name=VDDA dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=VSSA dir=inout}
L 4 -120 0 -100 0 {}
T {INP} -95 -6 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
T {INN} -95 14 0 0 0.15 0.15 {}
L 4 120 0 100 0 {}
T {TOPP} 95 -6 0 1 0.15 0.15 {}
L 4 120 20 100 20 {}
T {TOPN} 95 14 0 1 0.15 0.15 {}
L 4 -120 40 -100 40 {}
T {VREFP} -95 34 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
T {VREFN} -95 54 0 0 0.15 0.15 {}
L 4 -120 80 -100 80 {}
T {P1} -95 74 0 0 0.15 0.15 {}
L 4 -120 100 -100 100 {}
T {P1B} -95 94 0 0 0.15 0.15 {}
L 4 -120 120 -100 120 {}
T {HI} -95 114 0 0 0.15 0.15 {}
L 4 -120 140 -100 140 {}
T {HIB} -95 134 0 0 0.15 0.15 {}
L 4 -120 160 -100 160 {}
T {LO} -95 154 0 0 0.15 0.15 {}
L 4 -120 180 -100 180 {}
T {LOB} -95 174 0 0 0.15 0.15 {}
L 4 120 40 100 40 {}
T {VDDA} 95 34 0 1 0.15 0.15 {}
L 4 120 60 100 60 {}
T {VSSA} 95 54 0 1 0.15 0.15 {}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} 105 -40 0 0 0.2 0.2 {}
T {cap_side=@cap_side input_w=@input_w input_ng=@input_ng ref_w=@ref_w ref_ng=@ref_ng} -100 210 0 0 0.15 0.15 {}
