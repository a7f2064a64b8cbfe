* Bench around adc_core: supplies, references, clock, reset and mode pin

* TIMING
.param period={mode > 0.5 ? 1/12.288e6 : 1/3.072e6}
.param edge=0.3n
.param tfirst={period/4}
* Reset is released early in phase 1, while int1 only samples, so the loop starts
* from a settled state. The next rising edge starts cycle 0.
.param trelease={tfirst + 1.3*period}

* ANALYSIS
* Whole-circuit runs take reltol 1e-3 and chgtol 0.3 pC, at about a seventh of the
* CPU of reltol 1e-4, and a maximum step of a 25th of the period. Without gmin 10 pS
* and a 1 Tohm shunt on every node, runs stopped with "timestep too small" just after
* a rising clock edge.
.options acct method=gear reltol=1e-3 chgtol=3e-13 abstol=1e-11 gmin=1e-11 rshunt=1e12 noopiter
.tran {period/50} {tfirst + cycles*period} 0 {period/25}

* SUPPLIES
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VDDD vddd 0 {vddd}
VSSD vssd 0 0

* REFERENCES
* The impedance of a reference buffer. IREF comes from a bench supply of its
* own, so the supply rows exclude it.
Vrefp vrefp_src 0 0.8
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 0.4
Rrefn vrefn_src vrefn 10
Vcm vcm_src 0 0.6
Rcm vcm_src vcm 10
Vbench vbench 0 {vdd}
Iref vbench iref 5u

* STROBE WINDOW
.include strobe_window.spice

* CLOCK, RESET, MODE
Vclk clk_src 0 pulse(0 {vddd} {tfirst} {edge} {edge} {period/2 - edge} {period})
Rclk clk_src clk 50
Vreset reset_src 0 pwl(0 0 {trelease} 0 {trelease + edge} {vddd})
Rreset reset_src rst_n 50
Vmode mode_src 0 {mode*vddd}
Rmode mode_src mode 1k

* LATCH STATES
* Each flash output comes from an SR latch that holds either state until the first
* strobe writes it. Without these the operating point puts every latch at its
* metastable midpoint, which resolves at random in the first cycle.
.ic v(dp0)=0 v(dp1)=0 v(dp2)=0 v(dp3)=0 v(dp4)=0 v(dp5)=0 v(dp6)=0 v(dp7)=0
+ v(dn0)=0 v(dn1)=0 v(dn2)=0 v(dn3)=0 v(dn4)=0 v(dn5)=0 v(dn6)=0 v(dn7)=0

* CORE
xcore inp inn vrefp vrefn vcm iref mode clk rst_n
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ t0 t1 t2 t3 t4 t5 t6 t7 vdda vssa vddd vssd adc_core
