* quantizer common-mode step

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/netlist/flash8.spice
.include ../build/netlist/clkgen.spice
.include ../cells/quantizer.spice

.param vdd=1.2 vddd=1.2 mode=1 vin=0
.param per={mode > 0.5 ? 81.38n : 325.5n}
.param start=2n
.param rise={start + 1.75*per} back={start + 3.75*per} fall={start + 4.75*per}

* SUPPLIES AND REFERENCES
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VREFP refp 0 0.8
VREFN refn 0 0.4
VPER period 0 {per}

* CLOCK
VCLK clk_s 0 pulse(0 {vddd} {start} 0.2n 0.2n {per/2 - 0.2n} {per})
RCLK clk_s clk 50
xclk clk p1 p1b p1a p1ab p2 p2b p2a p2ab stb vddd 0 clkgen

* STROBE WINDOW
* Without these breakpoints a narrow run stopped with "timestep too small" 3 ns after
* a rising edge, in clkgen's OR gate.
.param tfirst={start} period={per}
.include strobe_window.spice

* INPUT
* Each flash input is driven through 200 ohm with 0.5 pF in place of int2, a stiffer source
* than int2 in phase 1 (doc/notes/model-threshold_source.md). It takes the strobe kick of
* eight comparators, and the code depends on that source.
* The common mode steps by +100 mV in the phase 2 before strobe 2, back before strobe 4,
* and by -100 mV before strobe 5, each with a 2 ns edge.
VCM cm 0 pwl(0 0.6 {rise} 0.6 {rise + 2n} 0.7 {back} 0.7 {back + 2n} 0.6 {fall} 0.6 {fall + 2n} 0.5)
VDP inp_s cm {0.2*vin}
VDN inn_s cm {-0.2*vin}
RINP inp_s inp 200
RINN inn_s inn 200
XCINP inp 0 cap_cmim w=18e-6 l=18e-6 m=1
XCINN inn 0 cap_cmim w=18e-6 l=18e-6 m=1

xq inp inn refp refn stb dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 vdda 0 vddd 0 quantizer

* reltol 1e-3 and chgtol 0.1 pC, as checked in doc/notes/core-simulation_time.md.
.options method=gear reltol=1e-3 chgtol=1e-13 noopiter
.tran 0.5n {start + 7*per} 0 2n

.control
save v(period) v(vdda) v(inp) v(inn) v(dp0) v(dn0) v(dp1) v(dn1) v(dp2) v(dn2) v(dp3) v(dn3) v(dp4) v(dn4) v(dp5) v(dn5) v(dp6) v(dn6) v(dp7) v(dn7)
run

* DIFFERENCE CODE
let half = v(vdda)[0]/2
let per = v(period)[0]
let ones_p = (v(dp0) gt half) + (v(dp1) gt half) + (v(dp2) gt half) + (v(dp3) gt half) + (v(dp4) gt half) + (v(dp5) gt half) + (v(dp6) gt half) + (v(dp7) gt half)
let ones_n = (v(dn0) gt half) + (v(dn1) gt half) + (v(dn2) gt half) + (v(dn3) gt half) + (v(dn4) gt half) + (v(dn5) gt half) + (v(dn6) gt half) + (v(dn7) gt half)
let code = ones_p - ones_n

* SAMPLED BEFORE EACH RISING CLOCK EDGE
* Strobe 0 writes the latches from an unknown state and is left out.
let at = 2n + 2*per - 1n
meas tran code1 find code at=$&at
let at = 2n + 3*per - 1n
meas tran code2 find code at=$&at
let at = 2n + 4*per - 1n
meas tran code3 find code at=$&at
let at = 2n + 5*per - 1n
meas tran code4 find code at=$&at
let at = 2n + 6*per - 1n
meas tran code5 find code at=$&at
let at = 2n + 7*per - 1n
meas tran code6 find code at=$&at

* LARGEST CHANGE FROM STROBE 1
let cm_step_codes = 0
let change = abs(code2 - code1)
if change gt cm_step_codes
  let cm_step_codes = change
end
let change = abs(code3 - code1)
if change gt cm_step_codes
  let cm_step_codes = change
end
let change = abs(code4 - code1)
if change gt cm_step_codes
  let cm_step_codes = change
end
let change = abs(code5 - code1)
if change gt cm_step_codes
  let cm_step_codes = change
end
let change = abs(code6 - code1)
if change gt cm_step_codes
  let cm_step_codes = change
end
let code_before = code1
print code_before
print cm_step_codes
.endc

.end
