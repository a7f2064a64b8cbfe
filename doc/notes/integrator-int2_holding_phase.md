# integrator: int2 in the holding phase

## Symptom

Without a dummy capacitor OTA2 had 69 degrees of phase margin in the wide mode but 54.5 degrees in the narrow mode at fast_hot and -40 C, in the holding phase, against 60.

## Cause

In phase 1 the sampling units leave int2's summing nodes, so the feedback factor rises from 0.30 to 0.77 and the loop crosses over 2.6 times higher. In the narrow mode the second-stage transconductance is about a third, and the 3 kohm zero no longer covers the second pole.

## Fix

A dummy of 8 units of 50 fF per side joins each summing node in phase 1 and is cleared to VCM in phase 2, so the feedback factor stays near 0.3 in both phases. OTA2 now keeps 73 degrees or more at every corner, temperature and mode that we ran. Compensating OTA2 for the holding phase instead would have cost phase 2 speed, and int2 already takes 30 ns of its 35 at slow_cold.
