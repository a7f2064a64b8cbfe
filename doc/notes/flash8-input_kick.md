# flash8: systematic offsets from the strobe kick on the shared input

## Symptom

The first flash8 bench drove VIN through 200 ohm, as the comp bench drives each comparator. The upper comparators never flipped within ±20 mV of their taps, and the lower ones flipped 12 to 22 mV above them. With 0.5 pF on VIN the extracted core gave these thresholds above the DC tap voltage (sign-off run of commit 373f284, the same in both modes):

| tap (V) | 0.425 | 0.475 | 0.525 | 0.575 | 0.625 | 0.675 | 0.725 | 0.775 |
|---|---|---|---|---|---|---|---|---|
| typ (mV) | 17.0 | 17.8 | 12.8 | 13.9 | 20.8 | 30.3 | 42.2 | 59.4 |
| slow_cold (mV) | 5.0 | 2.4 | 3.2 | 4.7 | 10.6 | 18.5 | 28.7 | 44.0 |
| slow_hot (mV) | 12.1 | 8.3 | 9.4 | 9.8 | 14.5 | 21.3 | 30.1 | 44.2 |
| fast_hot (mV) | 30.6 | 33.2 | 19.4 | 18.7 | 25.6 | 35.7 | 48.7 | 69.9 |

The schematic flash8 in the same bench (`signoff sim ... --schematic`, typ, wide mode) gave 16.8, 20.7, 11.8, 13.8, 21.6, 31.4, 42.4 and 58.6 mV, so the layout itself moves each offset by -2.9 to +1.0 mV.

## Cause

VIN drives the gates of all eight comparators, and each tap only one. When the strobe turns the tails on, the input devices draw their channel charge from VIN at the moment of decision. In a transient at the top tap with VIN 40 mV above it, VIN fell by 80 mV within 0.2 ns of the strobe edge and the tap by 22 mV, so the comparator read the input as low. The charge grows with the pair's overdrive, hence with the tap voltage for the six NMOS-input comparators. The comp bench gives every comparator its own 200 ohm source, so it sees an eighth of this kick. The layout's 58 fF of VIN wiring and 86 fF on the strobe change the offsets by less than 3 mV, and the schematic shows the same pattern.

## Fix

The bench models the flash input as benches/quant.sp models the int2 output, 200 ohm with a 0.5 pF cap_cmim, and searches ±80 mV around each tap, so that every threshold is found and the decision time is taken at 5 mV on either side of it. The offsets themselves are a design matter for the comparators and the int2 output stage, and stay open: a smaller NMOS input pair, a lower tail current at the top taps, or a lower int2 output impedance in phase 1 would each reduce the kick. The difference code cancels only the part that both flashes share.

The longer comparator tails of doc/notes/comp-fast_hot_offset.md draw less current in the first fraction of a nanosecond after the strobe, and with them the extracted thresholds lie above their taps by these amounts (clean-clone sign-off of signoff/flash8.toml, the same in both modes):

| tap (V) | 0.425 | 0.475 | 0.525 | 0.575 | 0.625 | 0.675 | 0.725 | 0.775 |
|---|---|---|---|---|---|---|---|---|
| typ (mV) | 4.0 | 5.2 | 1.7 | 1.9 | 5.0 | 9.0 | 13.6 | 24.5 |
| slow_cold (mV) | 1.2 | 1.1 | 0.1 | 0.7 | 4.0 | 8.3 | 13.2 | 24.1 |
| slow_hot (mV) | 2.8 | 2.4 | 1.4 | 1.3 | 2.8 | 5.5 | 9.2 | 16.6 |
| fast_hot (mV) | 6.7 | 9.5 | 2.6 | 1.3 | 3.7 | 7.8 | 13.0 | 23.3 |

The rest of the kick, which grows toward the top taps, stays open.
