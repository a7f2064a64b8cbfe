* dcmr in Icarus, between the latch outputs and the kit-cell DAC gates
.subckt logic_cosim CLK RST_N FP0 FP1 FP2 FP3 FP4 FP5 FP6 FP7 FN0 FN1 FN2 FN3 FN4 FN5 FN6 FN7
+ T0 T1 T2 T3 T4 T5 T6 T7 D0 D1 D2 D3 VDDD VSSD

* BRIDGES IN
* The clock bridge is no slower than the data bridges, so a register never
* sees data that moved after its own edge.
Aclock [CLK RST_N] [dclk drst] clock_in
Adata [FN7 FN6 FN5 FN4 FN3 FN2 FN1 FN0 FP7 FP6 FP5 FP4 FP3 FP2 FP1 FP0]
+ [dfn7 dfn6 dfn5 dfn4 dfn3 dfn2 dfn1 dfn0 dfp7 dfp6 dfp5 dfp4 dfp3 dfp2 dfp1 dfp0] data_in
.model clock_in adc_bridge(in_low={0.45*vddd} in_high={0.55*vddd} rise_delay=50p fall_delay=50p)
.model data_in adc_bridge(in_low={0.45*vddd} in_high={0.55*vddd} rise_delay=50p fall_delay=50p)

* LOGIC
* d_cosim takes each vector most significant bit first.
Alogic [dfn7 dfn6 dfn5 dfn4 dfn3 dfn2 dfn1 dfn0 dfp7 dfp6 dfp5 dfp4 dfp3 dfp2 dfp1 dfp0 drst dclk]
+ [dd3 dd2 dd1 dd0 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0] dcmr_logic
* Registers answer their clock 1 ns late, about a kit flip-flop's clock-to-output
* into the DAC gates at the slow corner (0.3 to 0.6 ns unloaded in its Liberty).
.model dcmr_logic d_cosim simulation="ivlng" delay=1n sim_args=["$ROOT/build/cosim/dcmr_cosim.vvp"]

* BRIDGES OUT
Athermometer [dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7] [T0 T1 T2 T3 T4 T5 T6 T7] to_gates
Aout [dd0 dd1 dd2 dd3] [D0 D1 D2 D3] to_gates
.model to_gates dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p)
.ends logic_cosim
