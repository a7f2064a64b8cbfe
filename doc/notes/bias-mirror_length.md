# bias: mirror unit length

## Symptom

With 2 um by 2 um mirror units the outputs, held at VDDA - 0.6 V, read 10% high at typ and 15% high at fast_hot (IB1 23.0 uA for 20 uA).

## Cause

At 2.5 uA a 2u/2u unit runs near weak inversion. The diode sat at 0.34 V (typ) and 0.27 V (fast_hot) while the outputs sit at 0.48 to 0.72 V, and drain-induced barrier lowering raises the output current with that difference.

## Fix

Units of 1 um by 8 um run in strong inversion. The diode moves to 0.53 to 0.57 V, close to the output voltage, and the longer channel cuts the drain dependence. IB1 and IB2 now stay within 2% of nominal at every corner and in both modes, and the slow_cold output at 0.48 V still leaves the mirror saturated.
