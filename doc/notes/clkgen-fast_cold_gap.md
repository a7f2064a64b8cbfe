# clkgen: non-overlap gap at fast devices, high supply and cold

## Symptom

The specification's ranges allow ff devices at 1.32 V and -40 C, which none of the locked corners is. Run there once outside CI (`signoff sim` of benches/clkgen.sp on a scratch configuration, corner ff, 1.32 V, -40 C, res, cap and hbt bcs, both modes), the delay-cell clkgen gave a smallest gap of 0.818 ns against the 1.0 ns row. The early-end advance was 0.303 ns against 0.3 ns. Every other crossing we ran (ss at 1.08 V and -40 C with bcs passives, ff at 1.08 V hot and cold with bcs and wcs passives, sf and fs at 1.2 V, -40 and 105 C) met every clkgen row.

## Cause

Each part of the gap was a gate delay: two dlygate4sd3, dlygate4sd2, NOR and the output buffer of the starting phase. In sg13_lv the gates are fastest at high supply and low temperature, so fast_hot (1.003 ns) is not the fast extreme. From 0.818 ns there to 1.96 ns at slow_hot the gap spreads by a factor of 2.4. Stretching the chain until the fast extreme holds 1.0 ns would put about 2.4 ns at slow_hot. That meets the 2.5 ns row, but the wide-mode phase, which had 0.39 ns to spare at slow_hot, would lose 0.44 ns of it.

## Fix

The feedback path from each phase is now an inv_1, an rppd resistor (0.5u by 76u, about 39 kohm) into a 20 fF cmim to VSSD, and an inv_2 that restores the edge for the NOR. The RC part moves by about 1.45 times over the corners against 2.4 times for a gate. With an inv_1 as the restoring stage the same RC gave 0.06 ns less at the fast extreme and 0.05 ns more at slow_cold, because its slow edge delays the NOR. An inv_4 loaded the RC node enough to lengthen every gap and raised the supply current.

| corner | gap min, ns | gap max, ns | phase, wide, ns | delay, ns | advance, ns | idd wide, uA | idd narrow, uA |
|---|---|---|---|---|---|---|---|
| typ | 1.413 | 1.424 | 39.03 | 2.27 | 0.456 | 48.27 | 12.07 |
| slow_cold | 2.021 | 2.052 | 38.30 | 3.27 | 0.641 | 41.41 | 10.35 |
| slow_hot | 1.880 | 1.910 | 38.44 | 3.19 | 0.717 | 41.64 | 10.42 |
| fast_hot | 1.115 | 1.120 | 39.39 | 1.79 | 0.378 | 59.55 | 15.46 |
| ff, 1.32 V, -40 C, bcs | 1.096 | 1.102 | 39.43 | 1.68 | 0.303 | 56.53 | 14.15 |

The delay cells drew more than the RC, so the typical supply current fell from 48.88 to 48.27 uA (wide) and from 12.23 to 12.07 uA (narrow). slow_cold is now the slow extreme, because the restoring inverter switches late on the RC ramp at low supply and -40 C. The advance is set by dlygate4sd3 as before and still has only 3 ps above its row at ff, 1.32 V, -40 C, on the phase 2 side, where P2B is driven lightly and P2AB carries the top-plate gates.
