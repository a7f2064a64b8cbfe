* Modulator core: the loop filter with its clock phases, bias and DAC gates, and the quantizer

.subckt adc_core INP INN VREFP VREFN VCM IREF MODE CLK RST_N
+ DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7
+ T0 T1 T2 T3 T4 T5 T6 T7 VDDA VSSA VDDD VSSD

xloop INP INN X2P X2N STB VREFP VREFN VCM IREF MODE CLK RST_N
+ T0 T1 T2 T3 T4 T5 T6 T7 VDDA VSSA VDDD VSSD adc_loop

xquant X2P X2N VREFP VREFN STB DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7
+ VDDA VSSA VDDD VSSD quantizer

* WIRE LOADS
xw_x2p X2P VSSA cparasitic C=25f $ int2 to 16 comparator inputs, about 250 um
xw_x2n X2N VSSA cparasitic C=25f
xw_stb STB VSSD cparasitic C=40f $ strobe to both flashes
.ends adc_core

.subckt adc_loop INP INN X2P X2N STB VREFP VREFN VCM IREF MODE CLK RST_N
+ T0 T1 T2 T3 T4 T5 T6 T7 VDDA VSSA VDDD VSSD

* CLOCK PHASES
xclock CLK P1 P1B P1A P1AB P2 P2B P2A P2AB STB VDDD VSSD clkgen

* RESET
xreset RST RST_N VDDD VSSD sg13g2_inv_2 $ RST fans out to 8 reset gates
xreset_b RSTB RST VDDD VSSD sg13g2_inv_2

* BIAS
xbias IREF MODE IB1 IB2 VDDA VSSA bias

* DAC GATES
* One gate pair per thermometer bit drives the same unit of both arrays.
* Tk settles at the falling CLK edge, before P2 opens.
xdac0 T0 P2 HI0 HIB0 LO0 LOB0 VDDD VSSD dac_gate
xdac1 T1 P2 HI1 HIB1 LO1 LOB1 VDDD VSSD dac_gate
xdac2 T2 P2 HI2 HIB2 LO2 LOB2 VDDD VSSD dac_gate
xdac3 T3 P2 HI3 HIB3 LO3 LOB3 VDDD VSSD dac_gate
xdac4 T4 P2 HI4 HIB4 LO4 LOB4 VDDD VSSD dac_gate
xdac5 T5 P2 HI5 HIB5 LO5 LOB5 VDDD VSSD dac_gate
xdac6 T6 P2 HI6 HIB6 LO6 LOB6 VDDD VSSD dac_gate
xdac7 T7 P2 HI7 HIB7 LO7 LOB7 VDDD VSSD dac_gate

* INTEGRATORS
xint1 INP INN X1P X1N VREFP VREFN VCM IB1 RST RSTB P1 P1B P1A P1AB P2 P2B P2A P2AB
+ HI0 HI1 HI2 HI3 HI4 HI5 HI6 HI7 HIB0 HIB1 HIB2 HIB3 HIB4 HIB5 HIB6 HIB7
+ LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 LOB0 LOB1 LOB2 LOB3 LOB4 LOB5 LOB6 LOB7 VDDA VSSA int1
xint2 X1P X1N X2P X2N VREFP VREFN VCM IB2 RST RSTB P1 P1B P1A P1AB P2 P2B P2A P2AB
+ HI0 HI1 HI2 HI3 HI4 HI5 HI6 HI7 HIB0 HIB1 HIB2 HIB3 HIB4 HIB5 HIB6 HIB7
+ LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 LOB0 LOB1 LOB2 LOB3 LOB4 LOB5 LOB6 LOB7 VDDA VSSA int2

* WIRE LOADS
* Estimates for the routes between blocks, about 0.1 fF/um of metal 2 to 4.
xw_x1p X1P VSSA cparasitic C=15f $ int1 to int2, about 150 um
xw_x1n X1N VSSA cparasitic C=15f
xw_p1 P1 VSSD cparasitic C=60f $ phase lines run past both arrays
xw_p1b P1B VSSD cparasitic C=60f
xw_p1a P1A VSSD cparasitic C=30f
xw_p1ab P1AB VSSD cparasitic C=30f
xw_p2 P2 VSSD cparasitic C=40f
xw_p2b P2B VSSD cparasitic C=30f
xw_p2a P2A VSSD cparasitic C=30f
xw_p2ab P2AB VSSD cparasitic C=30f
xw_rst RST VSSD cparasitic C=20f
xw_rstb RSTB VSSD cparasitic C=20f
.ends adc_loop

* HI = P2 & T and LO = P2 & !T, with their complements for the transmission gates
.subckt dac_gate T P2 HI HIB LO LOB VDDD VSSD
xtb TB T VDDD VSSD sg13g2_inv_1
xhib HIB P2 T VDDD VSSD sg13g2_nand2_2
xhi HI HIB VDDD VSSD sg13g2_inv_2
xlob LOB P2 TB VDDD VSSD sg13g2_nand2_2
xlo LO LOB VDDD VSSD sg13g2_inv_2
.ends dac_gate
