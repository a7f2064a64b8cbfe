# flash8: Metal notches and areas in the first DRC run

## Symptom

The first KLayout run on the whole core gave 360 M2.b, 48 M3.b, 96 minimum-area (M2.d, M3.d, M4.d) and 12 EXTB.b violations. LVS already matched.

## Cause

- Stubs and tracks were 0.2 um wide and their via pads 0.3 um. Two pads on one line left a notch of 0.18 um between them.
- At l = 0.13 um the generator's gate pad on Metal2 sits 0.105 um above the end of the source and drain vias' Metal2, and only 0.055 um to the side.
- A tap's stack of vias from Metal1 to Metal4 left 0.3 um pads alone on Metal2 and Metal3 (0.09 um2 against 0.144 um2). A track whose terminal lay on its own spine was a single pad.
- EXTBlock was drawn unit by unit (see flash8-rppd_layers.md).

## Fix

Stubs, tracks and spines are as wide as the via pads (0.3 um), and the pads between two vias of a stack are 0.4 um. A track is at least 0.5 um long. The transistors are generated with `gate_to_polycont 0.36` in place of the kit's 0.22 um, which lifts the gate pad clear of the diffusion vias, and the gate tracks start 0.6 um above the contacts. The core is now clean in the kit's deck.
