# model: convergence of the integrator characterisation

## Symptoms

- The large-step transient stopped at its first step with "timestep too small".
- Operating points of mismatch samples at slow_cold fell back to gmin stepping and took 1,300 to 2,300 iterations, 30 to 53 s a run.
- One sample's operating point was singular.

## Causes

- The summing and CMFB nodes take their operating point through 1 TH inductors, as in the stab bench, and the transient started with that inductance in the circuit.
- Starting points on the OTAs' inner nodes, copied from the stab bench, put the first Newton pass far from the answer for those samples.
- A net of the drawn core that only its 1e15 ohm extraction resistance held floated.

## Fixes

- During the transient the paths take 1 H, with a source that follows the held node, so no voltage builds across them and they stay open; with 10 kH and no follower the path current had moved the narrow mode's step error from 4e-6 to 2e-5.
- Starting points only on the bias lines, the outputs, the comparator tails and the latch outputs. Every corner and sample run then took 18 to 63 iterations an operating point.
- `rshunt=1e12` in the characterisation's decks.
