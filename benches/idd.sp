Supply bench: whole modulator with the logic as the kit's transistors
.include models.spice
.include ../cells/integrator.spice
.include ../cells/quantizer.spice
.include ../cells/adc_core.spice
.include ../build/logic/dcmr_cells.spice
.param vdd=1.2 vddd=1.2 mode=1
.include harness.spice

* INPUT
* The sine bench's tone keeps the logic and the DAC switching as in use.
.param cycles=16
Vinp inp_src 0 sin(0.6 0.1 {1/(128*period)} {trelease})
Vinn inn_src 0 sin(0.6 -0.1 {1/(128*period)} {trelease})
Rinp inp_src inp 100
Rinn inn_src inn 100

* CLOCK EDGE
* The synthesised logic's clock tree and registers switch within 1 ns of the rising CLK
* edge. The wide run at typical stopped there with "timestep too small", 0.35 ns after
* the edge, so breakpoints come every 0.125 ns through it.
Vedge edge 0 pulse(0 1 {tfirst + 0.125n} 0.125n 0.125n 0.125n {period})
Redge edge 0 1k
Vedge2 edge2 0 pulse(0 1 {tfirst + 0.625n} 0.125n 0.125n 0.125n {period})
Redge2 edge2 0 1k

* LOGIC WINDOW
* The synthesised logic settles up to about 8 ns after the rising CLK edge, after the
* strobe, so breakpoints come every 0.25 ns up to 8.9 ns here. They sit 0.125 ns off
* the harness's own, because breakpoints a rounding error apart stop a run.
Vlogic4 logic4 0 pulse(0 1 {tfirst + 5.125n} 0.25n 0.25n 0.25n {period})
Rlogic4 logic4 0 1k
Vlogic5 logic5 0 pulse(0 1 {tfirst + 6.125n} 0.25n 0.25n 0.25n {period})
Rlogic5 logic5 0 1k
Vlogic6 logic6 0 pulse(0 1 {tfirst + 7.125n} 0.25n 0.25n 0.25n {period})
Rlogic6 logic6 0 1k
Vlogic7 logic7 0 pulse(0 1 {tfirst + 8.125n} 0.25n 0.25n 0.25n {period})
Rlogic7 logic7 0 1k

* LOGIC
xlogic clk rst_n dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ t0 t1 t2 t3 t4 t5 t6 t7 d0 d1 d2 d3 vddd vssd dcmr_cells

* Mean over the last 8 whole cycles, after reset and start-up. At typical in the wide mode
* it read 677.4 uA against 676.6 uA over the last 16 of 24 cycles, at two thirds of the CPU.
.meas tran analog_a avg i(VDDA) from={tfirst + (cycles - 8)*period} to={tfirst + cycles*period}
.meas tran digital_a avg i(VDDD) from={tfirst + (cycles - 8)*period} to={tfirst + cycles*period}
.meas tran supply_ua param='-1e6*(analog_a + digital_a)'

.save i(VDDA) i(VDDD)
