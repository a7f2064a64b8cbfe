# ota: jmax warning on the output straps

## Symptom

Every whole-circuit run printed "Irb current density is greater than specified by jmax" for RT1 and RT2 of both OTAs, the rsil straps between the output devices and the outputs. A six-cycle run of the DC bench at typical in the wide mode (`signoff sim signoff/inuflashmod.toml dc --corner typ --at mode=1 --at vin=0 --at cycles=6`) prints it four times, all before the first time point, while ngspice is still stepping gmin for the operating point. No block bench (settle, stab, noise) prints it.

## Cause

The kit's rsil model sets no jmax, so r3_cmc's default of 100 A/um applies. A 1u strap warns above 100 A, which the circuit never carries: in the settle deck at slow_cold in the wide mode, with the strap nodes saved, the largest voltage across a strap is 0.74 mV, about 0.15 mA through the present 4.4 ohm straps. The warning comes from an unconverged Newton step of the whole-circuit operating point, which the model evaluates like any other. The straps were also 12 ohm, not the 4 ohm that the schematic said.

## Fix

The straps are now 10u/5u, 4.4 ohm, which raises the threshold to 1 kA. The same six-cycle run still prints the warning three times during gmin stepping, so the width does not remove it, and no width would. Setting the OTA outputs, x1 and x2 with .nodeset did not remove it either, and dropping noopiter made the operating point fall back to true gmin stepping with seven warnings. The warning marks the search for the whole-circuit operating point, not a current density. The R16 check (no such warning in the whole-circuit logs) stays open until that search starts closer to its answer, which is outside this cell. A warning after "Initial Transient Solution" would be a real one.
