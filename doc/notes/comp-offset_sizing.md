# comp: offset is not set by the input pair alone

## Symptom

With 4 um input devices (PMOS) and 2 um by 0.2 um latch devices, the offset sigma at the PMOS taps was 4 to 5 mV from 12 samples, against about 2.2 mV expected from the pair. Doubling the input pair area brought little.

## Cause

Runs with the mismatch switched off device by device (mm_ok = 0) showed that the cross-coupled pairs contribute about as much as the input pair. The standard cells after the StrongARM contribute 0.2 to 0.4 mV. The referred latch offset is largest where the input pair runs at high overdrive, at the top taps of comp_n.

## Fix

Input pairs of 16 um by 0.5 um (comp_n) and 8 um by 0.5 um (comp_p), cross-coupled pairs of 4 um by 0.5 um in both, and the narrow tail that lowers the pair's overdrive. At typical, 30 samples give 2.1 to 3.4 mV over the eight taps, the largest at 0.425 V. The sixteen comparators draw about 39 uA in the wide mode against 40 uA in the power table, so the latch devices cannot grow much further without a new budget.
