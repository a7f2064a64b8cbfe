# quantizer: strobe kick on the flash inputs

## Symptom

In benches/quant.sp with the inputs driven through 200 ohm alone, the difference code at vin = +0.5 read 5 instead of 4 at zero common mode, and 3 during the +100 mV step, so cm_step_codes was 2. With 0.5 pF on each input the code read 4, and 3 during the +100 mV step (cm_step_codes = 1, typ, wide mode).

## Cause

Each flash input drives the gates of eight comparators, six of them NMOS. When the strobe turns the tails on, the input devices form their channels and draw their gate charge from the input node at the moment of decision, tens of fC in all. Through 200 ohm with no capacitance the input dips by tens of mV, against a margin of 25 mV between the input and the nearest tap at ±50% of full scale with 100 mV of common mode.

## Fix

None in the comparator yet. The bench drives each flash input through 200 ohm with a 0.5 pF cap_cmim in place of int2, and says so. That source is stiffer than int2 in phase 1: behind int2's fitted phase-1 impedance the thresholds sit several times further above their taps than behind this source (doc/notes/model-threshold_source.md gives the fit and both sets of thresholds), so the margin that this bench shows is not the margin that int2 leaves. The whole-circuit benches, where int2 drives the quantizer, are the real test, and a smaller NMOS input pair (less charge, more offset) is the change to try if they show flash errors.
