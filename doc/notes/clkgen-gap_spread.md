# clkgen: non-overlap gap across corners

In the first cut the gap was timed from the loaded P1 (or P2) falling edge through a chain of kit delay cells, a NOR gate and the output buffer of the other phase. Every part of it was a gate delay, so it spread by a factor of about 1.95 between fast_hot and slow_hot, which left almost no room in a 1 to 2 ns window.

| feedback chain (smallest gap) | fast_hot | typ | slow_cold | slow_hot |
|---|---|---|---|---|
| dlygate4sd3 | | 0.69 ns | | |
| 2 x dlygate4sd3 | 0.86 ns | 1.05 ns | 1.46 ns | 1.64 ns |
| 2 x dlygate4sd3, dlygate4sd1 | 0.95 ns | 1.17 ns | 1.66 ns | 1.84 ns |
| 2 x dlygate4sd3, dlygate4sd2 | 1.00 ns | 1.23 ns | 1.72 ns | 1.92 ns |

We used the last chain, with fast_hot 3 ps above the 1.0 ns row. At ff, 1.32 V and -40 C, a crossing that no locked corner covers, the same chain gave 0.82 ns. A chain long enough for 1.0 ns there would give about 2.4 ns at slow_hot and a wide-mode phase just under 38 ns. The feedback delay is now an RC of a kit resistor and capacitor (clkgen-fast_cold_gap.md), which gives 1.10 to 2.05 ns.

Any added delay on the P1 or P2 lines (a heavier top-plate switch, more wire) still moves the gap and should be checked in benches/clkgen.sp before it lands.
