# core: d_cosim with a missing program

## Symptom

A hand run of the DC bench, copied out of its run folder, gave code 0 on every cycle, during reset too, and the DC post script printed a 100% error.

## Cause

The copy's link to the compiled logic (`cosimNNNN`, which signoff makes beside each deck) had the wrong name. ngspice's d_cosim found no program, printed nothing, and held every output low for the whole run.

## Fix

The sine and DC post scripts check that DOUT reads the mid code (4) while reset is held, which is what the logic's reset gives, and fail with "the logic is not running" otherwise. A hand run must link build/cosim/dcmr_cosim.vvp under the name that the deck's `sim_args` gives.
