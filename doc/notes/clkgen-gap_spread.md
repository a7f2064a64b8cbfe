# clkgen: non-overlap gap across corners

The gap is timed from the loaded P1 (or P2) falling edge through a chain of kit delay cells, a NOR gate and the output buffer of the other phase. Every part of it is a gate delay, so it spreads by a factor of about 1.95 between fast_hot and slow_hot, which leaves almost no room in a 1 to 2 ns window.

| feedback chain (smallest gap) | fast_hot | typ | slow_cold | slow_hot |
|---|---|---|---|---|
| dlygate4sd3 | | 0.69 ns | | |
| 2 x dlygate4sd3 | 0.86 ns | 1.05 ns | 1.46 ns | 1.64 ns |
| 2 x dlygate4sd3, dlygate4sd1 | 0.95 ns | 1.17 ns | 1.66 ns | 1.84 ns |
| 2 x dlygate4sd3, dlygate4sd2 | 1.00 ns | 1.23 ns | 1.72 ns | 1.92 ns |

We use the last chain. The fast corner sits 3 ps above the 1.0 ns row, so any added delay on the P1 or P2 lines (a heavier top-plate switch, more wire) should be checked in benches/clkgen.sp before it lands. A gap that does not depend on gate delay would need a resistor or a current-starved stage, which this block avoids.
