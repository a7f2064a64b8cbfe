# core: simulation time of the whole circuit

## Measured

A 16-cycle run of benches/dc.sp at typical (vin = 0, gear, reltol 1e-3, chgtol 0.1 pC, step T/50) was timed through `signoff sim` on the 8-core machine with four other ngspice runs beside it, one thread each.

| mode | run | CPU | per cycle |
|---|---|---|---|
| wide, 12.288 MHz | 16 cycles after a quarter period | 223 s | 13.9 s |
| narrow, 3.072 MHz | 16 cycles after a quarter period | 240 s | 15.0 s |

The core holds 903 sg13_lv transistors (quantizer 376, int1 and int2 290, clkgen 116, DAC gates 112, bias 7, reset 2), 66 cap_cmim, 26 rppd and 30 wire-load capacitors. The synthesised logic of the idd bench adds 1758 transistors. These counts come from the netlists that signoff simulates.

The plan expected about 4 s a cycle. The device count is close to its estimate, and the difference is in the time steps.

- About 230 time points a cycle are accepted, and about 180 of them fall in the 4 ns after each clock edge, where the clock generator, 16 comparators, their latches, the DAC gates and the switches move one after another. Each gate-level edge needs 5 to 10 points.
- Each accepted point takes about 5.5 Newton iterations, rejected points included, at 7.5 to 8 ms each.

## Tolerances

The first cut of the decks used reltol 1e-4 and a maximum step of T/200, which gave 55 s a cycle. Five-cycle runs from the same reset (wide, typ, vin = 0.3) set the options:

| options | CPU, 5.25 cycles | first loop step after reset, x1 and x2 error against the ideal step |
|---|---|---|
| gear, reltol 1e-4, step T/200 | 473 s | -1.39 mV, -6.08 mV |
| gear, reltol 1e-3, chgtol 1e-13, step T/50 | 72 s | -1.39 mV, -6.13 mV |
| the same with trtol 20 | 73 s | -1.39 mV, -6.13 mV |
| the same with KLU | 58 s | -1.39 mV, -6.13 mV |
| gear, reltol 1e-3, chgtol 1e-12, step T/50 | 41 s | -0.86 mV, -3.16 mV |
| gear, reltol 3e-3, chgtol 1e-13, step T/50 | 54 s | -0.85 mV, -2.83 mV |

The errors in the table are the circuit's own (finite gain, settling and charge injection). Gear with reltol 1e-3 and chgtol 0.1 pC reproduces the reltol 1e-4 run. With chgtol 1 pC the first step after reset moves by up to 3 mV, so we ran the sine row whole with both settings (typ, wide, 164 cycles):

| chgtol | track_err_pct | CPU |
|---|---|---|
| 0.1 pC | 0.1246 | 38 min |
| 1 pC, KLU | 0.1215 | 15 min |

The row's figure does not move. But in the first whole sign-off run, chgtol 1 pC stopped three of the whole-circuit runs with "timestep too small" (sine narrow at typ after 1.2 cycles, sine wide at slow_cold after 27 cycles, DC at slow_cold and -0.5 FS after 70 cycles). Each stop was rerun from the same deck up to its failing cycle:

| options | narrow typ, 4 cycles | slow_cold wide, 30 cycles |
|---|---|---|
| chgtol 1 pC | stops | stops |
| chgtol 1 pC, itl4 40 | stops | not run |
| chgtol 0.1 pC | runs | not run |
| chgtol 0.3 pC | runs | runs |
| chgtol 1 pC, abstol 10 pA | runs | runs |
| chgtol 0.3 pC, abstol 10 pA | not run | runs |

A 16-cycle narrow run at typical with chgtol 0.3 pC and abstol 10 pA then stopped the same way after 15 cycles. Every stop so far fell within a few hundred picoseconds after a rising CLK edge, when the strobe fires and the DAC and sampling plates float in the non-overlap gap. From the same deck, gmin 10 pS (default 1 pS) alone and a 1 Tohm shunt on every node (rshunt) alone each ran all 16 cycles. Both are far below the circuit's own conductances (6 pA at 0.6 V).

The whole-circuit decks (sine, dc, idd) use gear, reltol 1e-3, chgtol 0.3 pC, abstol 10 pA, gmin 10 pS, rshunt 1 Tohm and a step of T/50. The quantizer bench, whose common-mode row sits at its limit, keeps chgtol 0.1 pC.

## Consequence for CI

The locked rows need 5 sine runs of 164 cycles, 15 DC runs of 132 cycles and 2 supply runs of 48 cycles with the logic as transistors, about 3000 cycle-equivalents of the whole circuit. At 6 to 7 s a cycle that is 300 to 350 CPU-min, and the block benches add about 120 CPU-min (the comparator offsets alone take 248 runs). That is well over the 240 CPU-min that the plan allowed, so CI cannot finish within its 120 minutes on a 2-core machine. The wall time on this 8-core machine is recorded in the README.

## KLU

KLU cut the factor time by three on the 5-cycle run, but the quantizer bench with the same options stopped at typical with "timestep too small" on a clkgen node, and ran without it. The decks therefore keep ngspice's default sparse solver.
