v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 160 80 160 {}
L 4 -80 -20 -80 160 {}
L 4 80 -20 80 160 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VIN dir=in}
L 4 -100 0 -80 0 {}
T {VIN} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VREF dir=in}
L 4 -100 20 -80 20 {}
T {VREF} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=STB dir=in}
L 4 -100 40 -80 40 {}
T {STB} -75 34 0 0 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=Q dir=out}
L 4 80 60 100 60 {}
T {Q} 75 54 0 1 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VDDA dir=inout}
L 4 -100 80 -80 80 {}
T {VDDA} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VSSA dir=inout}
L 4 -100 100 -80 100 {}
T {VSSA} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=VDDD dir=inout}
L 4 -100 120 -80 120 {}
T {VDDD} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=VSSD dir=inout}
L 4 -100 140 -80 140 {}
T {VSSD} -75 134 0 0 0.15 0.15 {}
T {@symname} -40 170 0 0 0.2 0.2 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
