# clkgen: operating point at slow_cold

## Symptom

At slow_cold (ss, 1.08 V, -40 C) ngspice found no operating point for clkgen, even alone with CLK tied low. Direct Newton iteration, both gmin stepping methods and source stepping failed, and the transient operating point stopped with "timestep too small". The node listing showed NaN on every internal node. Typical and the hot corners converged only through source stepping.

## Cause

The two NOR gates of the non-overlap loop see each other's loaded output through the feedback delay cells, so the linearised circuit at the all-zero starting guess holds a loop of about ten gain stages. The first Newton steps jump far outside the supply, the PSP model returns NaN at -40 C, and gmin stepping then starts from the corrupted solution. With the feedback inputs tied low the same netlist converges at once, and a nodeset on CLKB alone did not help.

## Fix

- benches/clkgen.sp sets `.options noopiter`. ngspice then starts with gmin stepping from a clean state, which converges at all four corners.
- Every deck that contains clkgen (the core benches too) needs the same option, so it belongs in the `[spice]` options of the configuration.
