# flash8: no wire resistance in the extraction

## Symptom

With `parasitics = "rc"` the sign-off extraction stopped with "Magic changed the circuit: 105 nets in the layout, 106 in the schematic, in the layout, port VSSA also has 50 sg13_lv_nmos body".

## Cause

Magic's resistance extraction does not keep the substrate under the digital-substrate marker apart from the rest, so VSSD joins VSSA again (see flash8-substrate_short.md). The capacitance-only extraction keeps them apart.

## Fix

flash8 is extracted with capacitance only, the default. Its wires carry no resistance in the benches, so the tap errors show only the string's units, and these are identical. The largest wire resistance in the string's path is the pair of reference drops to the bottom edge, 5 um of 0.8 um Metal4 each (about 0.6 ohm, or 30 uV at 50 uA), and each junction's Metal2 strap between two units (about 0.4 ohm against 1 kohm a unit).
