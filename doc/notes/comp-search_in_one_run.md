# comp: offset search in one ngspice run

The comp bench runs eight bisections side by side in one ngspice process, so each run keeps its mismatch sample. These traps were met on the way.

- `reset` parses the whole deck again, about 0.45 s with the kit's model files. The search alters a DC source in series with each input (`alter vd0 dc = ...`) instead, which needs no reset.
- In a `let` line, `>` redirects output to a file. Comparisons use `gt` and `lt`.
- Vectors made after an analysis belong to its plot and vanish with `destroy`. The search makes every vector before the first `op`, in the const plot.
- `$&name[index]` does not expand. Each index is copied to a scalar first.
- A parameter named `pwr` or `ln` is taken as a function.
- Without a fourth argument, `tran` caps the step at the print step, so short trials ran at 10 ps steps. The trials give the maximum step explicitly.
- A trial that starts from the operating point has fully reset internal nodes. The StrongARM resets OA, OB, XP and XN every strobe, so this is the state before every strobe in periodic operation, and the decision-time strobes check it. They run at the found threshold ±5 mV, and their measure fails if the periodic threshold lies elsewhere.
