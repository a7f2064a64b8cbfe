# integrator: top-plate switches at mid-rail

## Symptom

At slow_cold in the wide mode both integrators used the whole 37 ns phase and did not settle to 0.1%.

## Cause

The top plates and summing nodes sit at VCM = 0.6 V. At ss, 1.08 V and -40 C the NMOS of a transmission gate there is off and a 10u/0.13u PMOS has about 8 kohm. With 8u/16u gates the charge of Cs1 = 2.4 pF moved with a time constant near 10 ns.

## Fix

The PMOS carries these switches: 96u in 8 fingers in int1 (about 0.8 kohm, 2 ns with Cs1) and 24u in int2 (about 1.3 ns with Cs2). int1 now settles in 25.7 ns and int2 in 30.0 ns at slow_cold. Each summing node of int1 gains about 0.15 pF, and the P1AB and P2AB lines carry the larger gates.
