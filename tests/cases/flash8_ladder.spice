* The ladder lines of flash8's schematic netlist (cells/flash8.sch), for the bench tests
XR0 T0 VREFN VSSA rppd w=1u l=3.6u m=1 b=0
XR1 T0 VREFN VSSA rppd w=1u l=3.6u m=1 b=0
XR2 T1 T0 VSSA rppd w=1u l=3.6u m=1 b=0
XR3 T2 T1 VSSA rppd w=1u l=3.6u m=1 b=0
XR4 T3 T2 VSSA rppd w=1u l=3.6u m=1 b=0
XR5 T4 T3 VSSA rppd w=1u l=3.6u m=1 b=0
XR6 T5 T4 VSSA rppd w=1u l=3.6u m=1 b=0
XR7 T6 T5 VSSA rppd w=1u l=3.6u m=1 b=0
XR8 T7 T6 VSSA rppd w=1u l=3.6u m=1 b=0
XR9 VREFP T7 VSSA rppd w=1u l=3.6u m=1 b=0
XR10 VREFP T7 VSSA rppd w=1u l=3.6u m=1 b=0
XC0 T0 VSSA cap_cmim w=12u l=12u m=1
XC1 T1 VSSA cap_cmim w=12u l=12u m=1
XC2 T2 VSSA cap_cmim w=12u l=21.4u m=1
XC3 T3 VSSA cap_cmim w=12u l=21.4u m=1
XC4 T4 VSSA cap_cmim w=12u l=21.4u m=1
XC5 T5 VSSA cap_cmim w=12u l=21.4u m=1
XC6 T6 VSSA cap_cmim w=12u l=12u m=1
XC7 T7 VSSA cap_cmim w=12u l=12u m=1
