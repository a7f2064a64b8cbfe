# core: simulation time of the whole circuit

## Where the time goes

A whole-circuit run spends about 85% of its CPU in device evaluation ("Matrix load time" in ngspice's `acct` statistics). The core holds 903 sg13_lv transistors, each a PSP model compiled through OSDI, so a Newton iteration costs 8 to 14 ms on this machine, depending on how many other runs share it. The cost of a cycle is therefore set by the Newton iterations that it needs, and that count is what the runs below compare.

Six-cycle runs of benches/dc.sp (typ, wide, vin = 0.3, logic in d_cosim) were taken through `signoff sim` and rerun by hand with `.options acct` and `rusage all`:

| run | iterations | accepted points | rejected points |
|---|---|---|---|
| reference: reltol 1e-4, chgtol 0.01 pC, step T/200 | 34,724 | 7,910 | 2,868 |
| decks before: reltol 1e-3, chgtol 0.3 pC, step T/50 | 5,843 | 1,004 | 242 |
| the same, truncation tolerance 7 | 4,290 | 595 | 57 |
| the same, step T/25 (the decks now) | 3,744 | 460 | 57 |
| the same, step T/10 | 3,525 | 397 | 57 |
| the same, step T/4 | 3,537 | 386 | 57 |
| tolerance 7, chgtol 1 pC | 3,375 | 514 | 4 |
| tolerance 7, reltol 2e-3 | stops at 185 ns | | |

- ngspice silently cuts its truncation-error tolerance (trtol) from 7 to 1 whenever an XSPICE device is in the circuit ("Reducing trtol to 1 for xspice 'A' devices" in every log), so the earlier attempt with trtol 20 changed nothing. The control variable `xtrtol` keeps the default. It is set once, in the `[spice] init` of signoff/inuflashmod.toml.
- Each point near a clock edge takes about ten Newton iterations, against two or three in the settled part of a cycle. The same runs without the integrators, the quantizer or the logic showed that the clock generator's chain of kit cells sets most of this: clkgen with the DAC gates and bias alone took 3,168 iterations where the whole core took 4,038 (trtol 7, step T/50, logic replaced by fixed codes). Replacing its delay cells by plain buffers saved only 14%.
- ngspice's OSDI interface evaluates every device at the last Newton iterate and has no predictor for the first iteration of a new time point (osdiload.c in ngspice's source, read for this note), unlike the built-in models. Each point on a moving node therefore starts from the previous point's solution.

## Accuracy of the options

Each option was checked on x1 and x2, sampled just before every rising CLK edge, against the reference run. The loop takes a different code as soon as a sample sits close to a comparator threshold, so the comparison stops at the first cycle where the codes differ.

| run | largest x1 change, mV | largest x2 change, mV |
|---|---|---|
| decks before | 0.005 | 0.062 |
| truncation tolerance 7 | 0.009 | 0.029 |
| tolerance 7, step T/25 | 0.022 | 0.084 |
| tolerance 7, step T/10 | 0.103 | 0.388 |
| tolerance 7, step T/4 | 0.242 | 0.661 |
| tolerance 7, chgtol 1 pC | 0.029 | 0.105 |

The decks take tolerance 7 and a step of T/25, which stay within 0.1 mV. The earlier reset release in the middle of phase 2 made the first step depend on the exact integration of a charge transfer, by 0.3 to 1 mV between option sets, so reset is now released in phase 1, while int1 only samples.

## Result

With trtol 7 and a step of T/25 a cycle needs about 570 Newton iterations, against about 890 before, 36% fewer. The breakpoints through the strobe window (doc/notes/core-convergence_stops.md) add about 10%. At 8 to 14 ms an iteration that is 5 to 9 s of CPU a cycle, still above the 3 s that CI's budget needs. The whole-circuit cost of each run in a sign-off is printed by `python3 -m scripts.sim_cost`, which .ci/run calls.
