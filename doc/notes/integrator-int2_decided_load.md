# integrator: OTA2 with the comparators decided

## Symptom

The stab bench held both flashes with STB low in every case, so each flash input was a comparator in precharge. With STB tied high in OTA2's case at fast_hot, narrow, -40 C, OTA2's phase-2 margin fell from 69.7 to 60.9 degrees, and the phase-1 sweep crossed 0 dB at 533 MHz with 236 degrees of phase, which the bench printed as a margin of 416 degrees. The same run warned that 32 of the bench's nodesets name nodes that the extracted flash8 does not have (xquant.xp.x0.qb, xquant.xp.x0.tail and so on, the schematic's names), and ngspice dropped them.

## Cause

- STB is P1, so for most of phase 1 the comparators sit decided, with their tails on and their input devices inverted against a rail. An AC run of the quantizer alone (extracted flash8, fast_hot, -40 C, input at VCM, s31/stab/dev/cin) gives 0.22 pF at each flash input in precharge and 0.76 pF decided, and 0.72 to 0.77 pF decided over inputs from 0.45 to 0.75 V.
- A decided StrongARM draws no current, so at DC its input does not set its state, and the operating point may land on either side or balanced. In the phase-1 operating point of that run (repeated as s31/stab/dev/old_stbhigh), gmin stepping left four comparators balanced, with OA and OB both near 0.65 V (comparator 2 of the x2n flash, 4 of the x2p flash, 7 of both). A balanced latch is a negative resistance, and its right-half-plane pole carried the loop's phase up by 230 degrees. The phase-2 figure of that run was sound: every latch there was decided.
- Nodesets alone did not hold the state. With all latch nodes set to the decided values, comparator 2 of both flashes still came out decided the other way at fast_hot.

## Fix

- The bench holds OTA2 in a third case, phase 1 with STB high. The node of each latch that moves on the strobe is tied through 1 TH to the value that the strobe gives it with x2 at VCM, 25 mV or more from every tap: comparators 0 to 3 decide high and 4 to 7 low, as for code 4. The tie sources follow STB, so with STB low they sit at the precharge values and carry only leakage. The ties are open at AC.
- The nodesets now use the extracted names and start every comparator in its decided state. No run falls back to gmin stepping, against 26 fallbacks in the 16 runs before, all of them at 105 C.
- The run is void if any comparator is not decided in that case, with its latch outputs at least 80% of VDDA apart. It is also void if a loop's phase moves by more than 45 degrees between two points below its crossover, if its gain comes back above 0 dB after it, or if its margin is not between 0 and 180 degrees. The balanced state above, at 416 degrees, fails the last check. Below about 10 kHz the differential loops are set by leakage, and their phase at 1 kHz moved by tens of degrees between operating points that agree within reltol, so the checks leave the low end out.
- stab.ota2_pm_deg and stab.ota2_cm_pm_deg are the worst of the three cases.

The decided case binds the differential margin at every corner, mode and temperature. The common-mode margin rises with the heavier load, so phase 2 still binds it. OTA2 keeps 60.8 degrees at fast_hot, narrow, -40 C, which meets 60 by 0.8 degree, so its compensation is unchanged.

| corner | mode | temp | stab_ota2 before | stab_ota2 now | stab_ota2_cm before | stab_ota2_cm now |
|---|---|---|---|---|---|---|
| fast_hot | narrow | -40 C | 69.71 | 60.82 | 82.71 | 82.71 |
| fast_hot | narrow | 105 C | 71.09 | 64.13 | 92.29 | 92.29 |
| fast_hot | wide | -40 C | 75.05 | 65.13 | 71.98 | 71.98 |
| fast_hot | wide | 105 C | 74.43 | 66.93 | 81.52 | 81.52 |
| slow_cold, slow_hot | narrow | -40 C | 77.07 | 69.28 | 82.40 | 82.40 |
| slow_cold, slow_hot | narrow | 105 C | 74.27 | 68.59 | 91.70 | 91.70 |
| slow_cold, slow_hot | wide | -40 C | 90.88 | 80.98 | 67.23 | 67.23 |
| slow_cold, slow_hot | wide | 105 C | 80.38 | 73.63 | 78.73 | 78.73 |
| typ | narrow | -40 C | 72.19 | 63.98 | 81.90 | 81.90 |
| typ | narrow | 105 C | 72.64 | 66.28 | 91.50 | 91.50 |
| typ | wide | -40 C | 80.04 | 70.24 | 69.89 | 69.89 |
| typ | wide | 105 C | 77.08 | 70.00 | 79.78 | 79.78 |

These come from `signoff sim signoff/inuflashmod.toml stab --corner C --at mode=0,1 --at temp=-40,105` at each corner, before (runs s31/stab/old_C) and after (s31/stab/final_C). slow_cold and slow_hot differ only in temperature, which the rows set, so they give the same figures. Every margin of the two earlier cases stayed within 0.011 degree.

With tests/faults/int2_dummy_phase.patch applied, stab_ota2 fails with 41.0 degrees at fast_hot, narrow, -40 C, in the decided case (50.2 degrees before, in the precharge case).

The two extra sweeps cost less than the gmin stepping that they replaced. Over the 16 runs the bench took 8,174 Newton iterations against 18,540, ngspice reported 189 s against 248 s, and the `signoff sim` commands took 204 CPU-s against 261, one run at a time on this machine.
