# model: the source behind the flash inputs in the threshold search

## Symptom

The thresholds that the model takes depend on what drives the shared flash input while eight comparators kick it. With 200 ohm and 0.5 pF (the flash8 bench's source), with 500 ohm in parallel with 2 uH into 0.3 pF and with a train of strobes, the thresholds at typical in the wide mode came out 4.0 to 24.3, 8.6 to 38.9 and 8.6 to 13.9 mV above their taps (tap 0 to tap 7), so the source sets the top threshold to within 25 mV.

Three ways to drive the search as int2 drives it failed first:

- A parallel G, L and C fitted to int2's phase-1 impedance at one output gave a negative L and an error of 48 to 85% at every corner. One output sees the common-mode loop (about 4.5 kohm at 1 MHz, with the CMFB's resonance near 25 MHz) and the differential loop (about 450 ohm) at once.
- int2 itself, held in phase 1 and brought to each searched level by a bench current into its summing nodes and its CMFB node in phase 2, did not hold the levels. With 50 uS into the CMFB node the output common mode ran to a rail within 600 ns, in the one sign into VSSA and in the other into VDDA, and with 0.1 uS the outputs wandered 100 mV from their targets, so no search bracketed (runs thr_int2_typ, thr_int2_typ2, thr_int2_typ3, 150 to 250 s of CPU each).
- A parallel G, L and C cannot follow a closed loop's impedance at all, which is resistive at low frequency, about 450 ohm per side at typical in the wide mode, rises to about 1.7 kohm near 100 MHz and turns capacitive above.

## Fix

The integrator characterisation injects 1 A in and out of the two outputs of int2 held in phase 1, reads the quantizer's input current beside it and takes the quantizer's admittance out, and fits (R1 + j w L) in parallel with R2 and with C behind Rc to one side, from 1 MHz to 500 MHz, about the reach of a 1.5 to 4 ns decision. At typical in the wide mode R1 = 581 ohm, L = 7.5 uH, R2 = 1.93 kohm and C = 0.26 pF, within 1.2% of the simulated impedance (run int_dm_typ2). A first fit without Rc and up to 1 GHz came within 19% at slow_hot in the narrow mode, where the phase above 500 MHz stays near -75 degrees, and a second pole above 400 MHz at slow_cold in the wide mode is left out by the band; with both the worst of six corners and modes was 6.5%. A fit worse than 20% fails the characterisation. The threshold search drives each flash input from its searched level through that network, and the quantizer adds its own input load.

With this source the thresholds sit 18 to 84 mV above their taps at typical in the wide mode and 26 to 100 mV in the narrow mode (run model_typ2), rising towards the top tap. The DC agreement with these thresholds gave the transistors' mean code exactly at typical (wide, +0.5 FS; narrow, 0) and slow_cold (wide, -0.5 FS), and the nominal model's sine tracking error of 0.120% FS against the transistors' 0.124% (hand runs on dc_typ_w05, dc_typ_n0, dc_sc_wm05 and sine_typ_w).
