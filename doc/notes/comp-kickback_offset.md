# comp: kickback and systematic offset

## Symptom

With a 4 um tail and 8 um by 0.5 um input devices, the systematic offset grew with the tap voltage, from about 2 mV at 0.525 V to 20 mV at 0.775 V, and changed sign when the input source went from 200 ohm to 10 ohm.

## Cause

When the strobe turns the tail on, the input devices form their channels and draw 9 to 23 fC from each gate, more at the high taps where the overdrive is larger. The input and the tap are driven through different impedances, so the two gates dip by different amounts while the comparator integrates. The difference appears as an offset.

## Fix

- A 1 um tail limits the current, so the pair integrates at a lower overdrive and draws less channel charge. The systematic offset at typical is now between -12 and +2 mV over the eight taps (200 ohm input source, two ladder strings).
- Each tap has a 12 x 12 um cap_cmim to VSSA in every flash8, about 0.2 pF. With the two strings in parallel the tap recovers with a time constant of about 0.4 ns.

The remaining offset is systematic and roughly common to both flashes, so the difference code sees little of it. Note that the figure depends on the impedance of the integrator output in phase 1, which the comp bench models as 200 ohm. Every strobe kicks each flash input with about 8 x 15 fC.
