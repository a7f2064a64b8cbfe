# ota: larger first stage of OTA1

## Symptom

The first sizing for the flicker budget doubled W and L of the input pair (40u/0.6u) and of the loads (40u/1u) and left the rest of OTA1 alone. The stab bench at fast_hot, -40 C, wide mode then gave the common-mode loop 18.6 degrees in the holding phase and 40.5 degrees in the integrating phase (limit 45), and the differential loop 56.5 degrees in the holding phase (limit 60). The first cut had 64, 72 and 63 degrees there.

## Cause

Two separate effects, found by changing one device group at a time on that stab run.

- The loads take their gates (G) from the mean of D1 and D2 through RC1 and RC2, 300 kohm each. Four times the gate area moved the pole at G from about 4 MHz to 1 MHz, under the 5 MHz crossover of the output common-mode loop. The output common mode reaches D1 and D2 through the Miller capacitors, so G sits inside the CMFB loop.
- In the holding phase (beta about 0.9) the differential loop crosses near 300 MHz, above the zero of RZ and Cc. There the loop gain is set by gm1 gm5 RZ over the output capacitance and not by Cc, so a larger Cc alone did not move the crossover. A wider pair goes deeper into weak inversion and has about 20% more gm, which moved the crossover toward the output pole (54.8 degrees with 40u/0.3u). The pair's length had the opposite effect (66.7 degrees with 20u/0.6u), but a longer pair is noisier (ota-noise.md).

## Fix

- The gate resistors scale with the load's gate area, l = 110u x (20u x 0.5u)/(load_w x load_l), so the pole at G stays put. int1's 40u/1u loads get 27.5u, about 75 kohm.
- int1 takes RZ = 2.4 kohm (zero_l 9u) for a lower crossover in the holding phase. A lower RZ alone cost the narrow mode's integrating phase its margin (62.5 degrees at fast_hot, -40 C, with 1.5 pF), because there 1/gm5 is close to 2 kohm and the zero moves out. The Miller capacitors therefore grew from 1.2 to 2.0 pF (miller_side 36u), which brings the zero back down and also lowers the sampled thermal noise.
- OTA2 keeps its sizes through the cell's defaults (pair_w 20u, load_w 20u, load_l 0.5u, zero_l 11.3u).

The settling got slower. int1 now takes 31.4 ns at slow_cold and 30.0 ns at slow_hot in the wide mode, against at most 25.9 ns for the first cut (limit 35). At slow_cold the last decade of the 0.1 V step is a single exponential with a time constant of about 4.4 ns, not slewing. That is the doublet of the RZ and Cc zero, Cc (RZ - 1/gm5), about 2 pF x 1.9 kohm there. At ss with the bcs capacitors and resistors the same step settles in 19.7 ns. A lower RZ would shorten the tail and take phase margin from the narrow mode.

| row | worst | where | limit |
|---|---|---|---|
| settle_int1_wide | 31.4 ns | slow_cold | 35 ns |
| settle_int1_narrow | 92.7 ns | slow_hot | 140 ns |
| stab_ota1 | 67.7 deg | fast_hot, narrow, 105 C | 60 deg |
| stab_ota1_cm | 78.3 deg | slow_cold, wide, -40 C | 45 deg |

These come from `signoff sim signoff/inuflashmod.toml settle --corner C --at mode=0,1` and `... stab --corner C --at mode=0,1 --at temp=-40,105` at every corner, at commit 601b793.
