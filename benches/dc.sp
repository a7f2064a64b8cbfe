DC bench: whole modulator on transistors at a DC input of vin x FS
.include models.spice
.include ../cells/integrator.spice
.include ../cells/quantizer.spice
.include ../cells/adc_core.spice
.include cosim/logic_cosim.spice
.param vdd=1.2 vddd=1.2 mode=1
.include harness.spice

* INPUT
.param vin=0 cycles=132
Vinp inp_src 0 {0.6 + vin*0.2}
Vinn inn_src 0 {0.6 - vin*0.2}
Rinp inp_src inp 100
Rinn inn_src inn 100

* LOGIC
xlogic clk rst_n dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ t0 t1 t2 t3 t4 t5 t6 t7 d0 d1 d2 d3 vddd vssd logic_cosim

.control
save v(clk) v(rst_n) v(d0) v(d1) v(d2) v(d3) v(inp_src) v(inn_src) v(vddd)
+ v(xcore.xloop.x1p) v(xcore.xloop.x1n) v(xcore.x2p) v(xcore.x2n)
run
rusage all
let clk = v(clk)
let rst_n = v(rst_n)
let code = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3))/v(vddd)
let vin = v(inp_src) - v(inn_src)
let x1 = v(xcore.xloop.x1p) - v(xcore.xloop.x1n)
let x2 = v(xcore.x2p) - v(xcore.x2n)
set wr_singlescale
set wr_vecnames
wrdata dc.txt clk rst_n code vin x1 x2
.endc
