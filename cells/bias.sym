v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @unit_w=1u @unit_l=8u @ib1_units=2 @ib1_wide_units=6 @ib2_units=1 @ib2_wide_units=3 @symname unit_w=@unit_w unit_l=@unit_l ib1_units=@ib1_units ib1_wide_units=@ib1_wide_units ib2_units=@ib2_units ib2_wide_units=@ib2_wide_units"
template="name=x1 unit_w=1u unit_l=8u ib1_units=2 ib1_wide_units=6 ib2_units=1 ib2_wide_units=3"
extra="unit_w unit_l ib1_units ib1_wide_units ib2_units ib2_wide_units"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 80 80 80 {}
L 4 -80 -20 -80 80 {}
L 4 80 -20 80 80 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IREF dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=MODE dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=IB1 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=IB2 dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=VDDA dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=VSSA dir=inout}
L 4 -100 0 -80 0 {}
T {IREF} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {MODE} -75 14 0 0 0.15 0.15 {}
L 4 100 0 80 0 {}
T {IB1} 75 -6 0 1 0.15 0.15 {}
L 4 100 20 80 20 {}
T {IB2} 75 14 0 1 0.15 0.15 {}
L 4 100 40 80 40 {}
T {VDDA} 75 34 0 1 0.15 0.15 {}
L 4 100 60 80 60 {}
T {VSSA} 75 54 0 1 0.15 0.15 {}
T {@symname} -30 -40 0 0 0.2 0.2 {}
T {@name} 85 -40 0 0 0.2 0.2 {}
