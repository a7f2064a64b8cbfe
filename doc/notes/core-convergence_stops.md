# core: "timestep too small" at the clock edges

## Symptom

In the clean-clone sign-off run (commit 1c10699) eight runs stopped with "timestep too small", each a few hundred picoseconds after a rising CLK edge:

| run | stop | node named by ngspice |
|---|---|---|
| dc, typ, narrow, vin -0.5 / 0 / +0.5 | cycles 123, 106, 106 of 132 | none |
| quant, typ, both modes, vin -0.5 | first edge | xclk.clkb |
| idd, typ, wide | cycle 3 | xcore.rst |
| idd, typ, narrow | cycle 12 | vrefp |

Every other run of the same benches finished, among them the narrow sine run of 164 cycles at typical and the twelve wide DC runs. The smallest step is always the period times 2.5e-14, the floor that ngspice sets from the print step, so these are Newton failures on an edge, not a circuit that stops working.

## Attempts

Each was rerun from the failing deck up to the failing cycle.

| change | dc narrow typ | quant typ -0.5 | idd wide typ |
|---|---|---|---|
| chgtol 1 pC (first setting) | stops | not run | not run |
| itl4 40 | stops | not run | not run |
| chgtol 0.3 pC, abstol 10 pA | stops at cycle 15 | not run | not run |
| gmin 10 pS or a 1 Tohm node shunt (the present decks) | runs 16 cycles, then stops at 106 in the full run | runs, but the slow_hot +0.5 FS narrow run then stops in clkgen | stops |
| trap integration | not run | runs | stops |
| chgtol 0.1 pC | runs 16 cycles | stops | stops |

After the sign-off run, three more settings were tried on the decks that stopped, without changing the committed benches:

| change | quant typ -0.5 | idd wide typ, 8 cycles | dc narrow typ vin 0 |
|---|---|---|---|
| gear of order 1 (maxord 1) | runs | stops | not finished |
| itl3 20, itl4 100, trtol 1 | runs | runs | stops at 34.5866 us, the same instant as before |
| maximum step 0.1 ns | runs | not run | not run |

The narrow DC run stops at exactly the same instant (cycle 106) whatever the analog options, with no node named. That points at the mixed-mode events at that clock edge (the bridges and d_cosim around the logic) rather than at the transistors, and it is where the next attempt starts: bridge delays that keep the logic's events off the clock source's own breakpoints, and a clock period that is a whole number of Icarus time units. The other stops move from node to node with the options and sit in clkgen's delay cells, the reset inverters and the references, all on fast edges of kit cells. No setting has cleared all of them, so the rows stay open in signoff/pending.
