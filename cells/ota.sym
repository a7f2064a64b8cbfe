v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @width_scale=1 @miller_side=28u @pair_w=20u @load_w=20u @load_l=0.5u @zero_l=11.3u @symname width_scale=@width_scale miller_side=@miller_side pair_w=@pair_w load_w=@load_w load_l=@load_l zero_l=@zero_l"
template="name=x1 width_scale=1 miller_side=28u pair_w=20u load_w=20u load_l=0.5u zero_l=11.3u"
extra="width_scale miller_side pair_w load_w load_l zero_l"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 240 100 240 {}
L 4 -100 -20 -100 240 {}
L 4 100 -20 100 240 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=INP dir=in}
L 4 -120 0 -100 0 {}
T {INP} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=INN dir=in}
L 4 -120 20 -100 20 {}
T {INN} -95 14 0 0 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=OUTP dir=out}
L 4 120 40 100 40 {}
T {OUTP} 95 34 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=OUTN dir=out}
L 4 120 60 100 60 {}
T {OUTN} 95 54 0 1 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VCM dir=in}
L 4 -120 80 -100 80 {}
T {VCM} -95 74 0 0 0.15 0.15 {}
B 5 117.5 97.5 122.5 102.5 {name=IBIAS dir=inout}
L 4 120 100 100 100 {}
T {IBIAS} 95 94 0 1 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=P1 dir=in}
L 4 -120 120 -100 120 {}
T {P1} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=P1B dir=in}
L 4 -120 140 -100 140 {}
T {P1B} -95 134 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=P2 dir=in}
L 4 -120 160 -100 160 {}
T {P2} -95 154 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=P2B dir=in}
L 4 -120 180 -100 180 {}
T {P2B} -95 174 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=RST dir=in}
L 4 -120 200 -100 200 {}
T {RST} -95 194 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=RSTB dir=in}
L 4 -120 220 -100 220 {}
T {RSTB} -95 214 0 0 0.15 0.15 {}
B 5 117.5 197.5 122.5 202.5 {name=VDDA dir=inout}
L 4 120 200 100 200 {}
T {VDDA} 95 194 0 1 0.15 0.15 {}
B 5 117.5 217.5 122.5 222.5 {name=VSSA dir=inout}
L 4 120 220 100 220 {}
T {VSSA} 95 214 0 1 0.15 0.15 {}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} 105 -40 0 0 0.2 0.2 {}
T {width_scale=@width_scale miller_side=@miller_side} -100 250 0 0 0.15 0.15 {}
