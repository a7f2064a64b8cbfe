# core: simulation time of the whole circuit

## Where the time goes

A whole-circuit run spends 85 to 90% of its CPU in device evaluation ("Matrix load time" in ngspice's `acct` statistics). The core holds 877 sg13_lv transistors (adc_loop 501, the two flashes 376), each a PSP model compiled through OSDI, so a Newton iteration costs 9 to 14 ms on this machine (a 2.0 GHz Xeon), depending on how many other runs share it. Matrix factoring and solving take under 10%, so KLU changes little. The cost of a cycle is therefore the Newton iterations that it needs times the transistor count.

Six-cycle runs of benches/dc.sp (typ, wide, vin = 0.3, logic in d_cosim) were taken through `signoff sim` and rerun by hand with `.options acct` and `rusage all`.

| run | iterations | accepted points | rejected points |
|---|---|---|---|
| reference: reltol 1e-4, chgtol 0.01 pC, step T/200 | 34,724 | 7,910 | 2,868 |
| decks of the first cut: reltol 1e-3, chgtol 0.3 pC, step T/50 | 5,843 | 1,004 | 242 |
| the same, truncation tolerance 7 | 4,290 | 595 | 57 |
| the same, step T/25 | 3,744 | 460 | 57 |
| the same, breakpoints every 0.25 ns through the strobe window and 0.5 ns after the falling edge (runs b0 and base) | 4,861 | 1,232 | 11 |
| breakpoints every 0.5 ns in both windows, the decks now (run g05) | 4,279 | 1,024 | 10 |

A profile of a two-cycle run (`perf record`, run s26/prof) put 50% of the CPU in the PSP library, 12% in its calls to pow, log and exp, and 27% in ngspice itself. The decks now need about 690 iterations a cycle, 6 to 10 s of CPU. With the 0.25 ns breakpoints the same run cost 10.0 s a cycle at typical, 11.5 at slow_cold, 7.7 at fast_hot, 8.6 at slow_hot and 9.3 in the narrow mode at typical (runs b0, b_slow_cold, b_fast_hot, b_slow_hot, b_narrow, taken side by side on a loaded machine, operating point included).

## What sets the iterations

- Without strobe breakpoints a cycle has about 73 accepted points, about 50 of them in the 6 ns after the two clock edges and one every 3.3 ns (the step limit) elsewhere, at 7.7 iterations a point on average (run noguide). ngspice's OSDI interface evaluates every device at the last Newton iterate and has no predictor for the first iteration of a new time point (osdiload.c in ngspice's source), unlike the built-in models, so a point on a moving node starts from the previous point's solution.
- ngspice silently cuts its truncation-error tolerance (trtol) from 7 to 1 whenever an XSPICE device is in the circuit. The control variable `xtrtol` keeps the default; it is set once, in the `[spice] init` of signoff/inuflashmod.toml.
- The edges are not one block's. The clock generator with the DAC gates and bias alone (199 transistors) took 3,853 iterations, the whole core 3,658 (no strobe breakpoints, run sclk against noguide). The whole core with clkgen replaced by ideal pulse sources took 3,457 (run noclk_ng). Each of the phases, the DAC switching, the charge transfer and the comparators' regeneration needs about the same points, and they fall in the same windows.
- The breakpoints that keep the strobe from being taken in one long step (doc/notes/core-convergence_stops.md) cost points: after each, ngspice restarts at a tenth of the gap to the next. At 0.5 ns apart they cost 14% fewer iterations than at 0.25 ns, and x1 and x2 moved by at most 0.002 mV.

## Attempts on the cost

Each row is one six-cycle run against the decks of its time, at typical in the wide mode.

| change | iterations | effect |
|---|---|---|
| trapezoidal integration | 4,750 against 4,861 | -2%, but x2 moved by 0.16 mV |
| trapezoidal integration with 0.5 ns breakpoints | 4,176 against 4,279 | -2%, x2 moved by 0.16 mV |
| truncation tolerance 20 | 4,681 against 4,861 | -4% |
| reltol 2e-3 | 4,115 against 4,279 | -4%; stopped at 185 ns with the earlier breakpoints |
| chgtol 1 pC | 4,111 against 4,279 | -4%; x2 moved by 0.105 mV earlier |
| KLU | 4,279 against 4,279 | 0, and 2% less CPU |
| abstol 1 nA | 4,768 against 4,861 | -2% |
| device bypass | 3,658 against 3,658 | none: the OSDI devices ignore it |
| backward Euler (maxord 1) | 7,748 against 3,658 | +112% |
| vntol 0.1 mV with abstol 1 nA | stopped at 22 ns | |
| no strobe breakpoints | 3,658 against 4,861 | -25%, but a run stops at the strobe |
| clkgen's delay cells as buffers | 3,191 against 3,711 (clkgen alone) | -14% on the clock generator only |
| clkgen's feedback RC as ideal parts | 3,589 against 3,711 (clkgen alone) | -3% |
| PSP103 compiled again by OpenVAF from the kit's Verilog-A, for a generic x86-64, for x86-64-v3 and for this CPU | 15.3, 16.2 and 16.4 s against 15.6 s for the kit's library (two cycles, 1,479 iterations each, runs s26/o_*) | none; the kit's library is already built for a generic CPU |

The accuracy of each option set was checked on x1 and x2, sampled 0.2 ns before every rising CLK edge, against the decks' run. The loop takes a different code as soon as a sample sits close to a comparator threshold, so the comparison stops at the first cycle where the codes differ. An earlier series against a reference run at reltol 1e-4 and step T/200 put the decks of the first cut within 0.005 mV on x1 and 0.062 mV on x2, truncation tolerance 7 within 0.009 and 0.029 mV, and the step of T/25 within 0.022 and 0.084 mV.

## Result

The CI of the commits before this round did not finish within its 7200 s.

A cycle needs about 690 Newton iterations, against about 890 in the first cut. At 9 to 14 ms an iteration that is 7 to 10 s of CPU, and none of the options above, nor an ideal clock, brings it near the 3 s that a 180 CPU-min CI needs. The rest would have to come from fewer transistors switching at each edge or from a simulator with a predictor for OSDI devices. The item stays open as ci_budget in signoff/pending. The whole-circuit cost of each run in a sign-off is printed by `python3 -m scripts.sim_cost`, which .ci/run calls.

The comparator bench's mismatch samples run the offset search alone, since the decision time and supply rows are judged on the run without mismatch. In the log of one sample of run c0 (typ, narrow mode, 31 runs in 11 minutes) the search took 10.3 s of analysis and the decision-time run 7.6 s, so a sample now costs a little over half of what it did.

The supply bench runs the logic as the kit's transistors, 2,635 in all, and costs about 42 s a cycle (1,111 iterations a cycle at 38 ms, run v_idd24). It now runs 24 cycles and averages the last 16, which read 667.4 uA at typical in the wide mode against 669.8 uA for the last 32 of 48 cycles (run v_idd), at half the CPU.

The block benches cost 170 CPU-min of the clean-clone run of de6c79d. The stability bench now holds one circuit for each OTA and alters its phase between sweeps (17.9 to 2.5 CPU-min, and as much again for the planted fault that reruns it), the settling bench integrates trapezoidally with a step of T/100 and interpolates each band entry (30.6 to 16.5), and the comparator searches bisect from the middle with the comp trials at reltol 1e-3 and flash8's searches in a window above the comparator below (52.7 and 48.8 CPU-min to about 27 and 30). Each change, its figures before and after and its runs are in doc/notes/integrator-bench_cost.md and doc/notes/comp-bench_cost.md.

A clean-clone .ci/run with flash8's layout in the models configuration and the 0.25 ns breakpoints (commit a48c954) was stopped after 56 minutes of its sign-off. Its sine runs took 1,844 to 1,989 s of CPU and its dc runs at typical 1,433 to 1,518 s. The clean-clone run of the next commit (14058a9), on the schematic quantizer and the same machine, took 1,688 to 1,851 s and 1,276 to 1,350 s with the same iterations (about 105,000 for a dc run at vin = -0.5 in both), so the drawn core costs 8 to 13% more. The breakpoints cost 13% more iterations than in the run of de6c79d (93,000), and an iteration cost 12.8 ms against 10.6 ms then; the cause of that difference was not traced. The configuration went back to the schematic quantizer at 14058a9, until the merged extraction below.

Magic's extraction of the quantizer added 208 transistors (each finger of the input pairs, and the dummies) and 2,046 capacitors to the whole circuit. A six-cycle DC run with it took 74.6 s against 57.7 s on the schematic, side by side (runs lay/b2 and lay/s2), 3% more iterations at 26% more CPU each. The models configuration now takes the same extraction with each transistor's fingers written as one device with m and the dummies that sit wholly on one rail left out, which draws the same supply charge to 0.03% and took 69.3 s against 70.0 s on the schematic side by side (run s28/dc6n; doc/notes/flash8-merged_extraction.md). Rows (1) to (3) and every whole-circuit run now use the drawn core at the schematic's cost.

The clean-clone run of .ci/run at commit 80be6f3, the first with the drawn quantizer in every whole-circuit run and in the comparator bench, ended SIGNOFF OPEN with every run through: 5,758 s on 8 cores, 654.8 CPU-min, 496.8 of them in 2,854 whole-circuit cycles at 10.45 s a cycle (8.6 to 10.8 s over the sine and dc runs, 46.5 and 49.6 s in the two supply runs with the logic as transistors).

The clean-clone run of the next code change, 97c0244, gave every figure of 80be6f3 to the last digit with the same iterations a cycle, and took 6,199 s and 708.5 CPU-min, 554.2 of them in the whole circuit at 11.65 s a cycle: the same work cost 12% more CPU on the machine that day.
