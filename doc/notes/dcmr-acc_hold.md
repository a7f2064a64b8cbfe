# dcmr: requantizer state on even differences

## Symptom

A random-input Icarus run of rtl/dcmr.sv against a behavioural reference of the requantizer showed 524 mismatches in 2000 cycles. The first was a cycle where the reference held acc = +1 and the RTL held 0, after a cycle with an even difference.

## Cause

The register update set acc_pos and acc_neg only for a step of +1 or -1 taken from acc = 0. A step of 0 (an even difference) cleared acc instead of keeping it, so the running sum of the rounding steps lost its state and the requantizer's shaping was broken.

## Fix

A step of 0 now keeps acc_pos and acc_neg as they are. The same run then showed no mismatch, and the dither bit toggled on 1035 of 2000 cycles after reset.
