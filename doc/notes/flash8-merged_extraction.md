# flash8: the extraction that the whole circuit takes

## Symptom

With flash8's layout in the models configuration, a whole-circuit cycle cost 26 to 28% more CPU than with the schematic quantizer at the same Newton iterations (six-cycle DC runs at typical in the wide mode, vin = 0.5: 96.9 s on Magic's extraction against 75.8 s on the schematic, run s28/dc6, taken side by side). That put a clean-clone sign-off near 6,600 s of CI's 7,200, and the configuration went back to the schematic quantizer (commit 14058a9).

## Cause

Magic's extraction of one flash holds 292 transistors against the schematic's 188. It writes each finger of the input pairs (four fingers of 4 um each) as a device of its own, 48 more devices a flash, and every dummy at the row ends, 56 a flash, whose drain, gate, source and bulk all sit on VDDA or VSSA. Every one costs a PSP evaluation at every Newton iteration, and device evaluation is 85 to 90% of the whole circuit's CPU (doc/notes/core-simulation_time.md).

## Fix

`scripts/merge_fingers.py` writes Magic's netlist again (build/layout/flash8_merged.spice, made by `make layout` from `signoff extract`), and the models configuration takes it as flash8's extraction:

- fingers with the same gate, bulk, model, width and length between the same two nets become one device with m equal to the finger count, each copy carrying an even share of the two nets' junction areas and perimeters;
- a device whose four terminals are one net is left out.

Every capacitor and resistor of the extraction is kept. The comparison was a four-strobe transient of one extracted flash at typical (VIN through 200 ohm and 0.5 pF, the flash8 bench's source) and a 4 us ramp over the whole input range with 49 strobes (run s28/mf):

| netlist | VDDA charge a strobe, four strobes (fC) | largest VIN difference, four strobes | CPU, four strobes | ramp: decisions that differ, of 49 | ramp: largest VIN difference | ramp: VDDA charge | ramp: CPU |
|---|---|---|---|---|---|---|---|
| Magic's | 1269.6, 1267.1, 1269.5, 1272.4 | | 43.1 s | | | 65,003.7 fC | 742 s |
| dummies left out | the same to 0.1 fC | 0 | 44.8 s | | | | |
| fingers as ng = 4 with summed areas | 1211.5 to 1215.6 | 8.6 mV | 26.7 s | 1 (at 0.7995 V, on the top threshold) | 9.6 mV | 4.2% less | 473 s |
| fingers as m = 4 (taken) | 1266.9 to 1272.4 | 0.31 mV | 28.5 s | 0 | 0.58 mV | 64,996.0 fC | 344 s |

The runs of each pair shared the machine with other runs, so their CPU figures compare only roughly.

The kit's PSP does not treat four fingers given as ng = 4 with the summed junction areas as the four fingers one by one: the supply charge a strobe fell by 4.6%, and the strobe kick on VIN changed by up to 8.6 mV. That form was tried first and dropped. The m copies are the same devices, so they draw the same charge. Leaving the dummies out changes nothing to the printed digit and, on its own, saves no CPU. The schematic draws the input pairs as w = 16u with ng = 4 and the kit computes their junctions from that form, so the schematic and the drawn core may differ by about as much at the strobe; a run of the schematic flash8 against the drawn one in this transient was not made.

The whole circuit on the merged extraction, six-cycle DC runs at typical in the wide mode, vin = 0.5, through `signoff sim` with cycles = 6:

| runs side by side | schematic quantizer | Magic's extraction | merged extraction |
|---|---|---|---|
| s28/dc6 (with two flash runs beside them) | 75.8 s, 5,103 iterations | 96.9 s, 5,062 | 82.4 s, 5,217 (ng form) |
| s28/dc6m (with one flash run beside them) | 68.2 s, 5,115 | | 79.8 s, 5,135 |
| s28/dc6n (with one flash run beside them) | 70.0 s, 5,115 | | 69.3 s, 5,135 |

The iterations are those of the schematic within 0.5%; the CPU of the merged netlist was 0 to 17% above the schematic's between pairs, which is as far as runs on a shared machine agree here. Magic's own extraction cost 28% more in the one pair that ran it. The extraction's 1,023 capacitors a flash were kept: a run with them left out cannot be taken, because signoff refuses an extraction that holds under half of Magic's capacitance.

A twelve-cycle hand run of the dc deck of that sign-off at typical in the wide mode, vin = 0.5, with x1, x2, the phases, the DAC thermometer and both supplies saved (run s28/read): x1 and x2 start at 0.607 and 0.610 V with no difference at time zero; after release the code reaches 6, the input's level, in the third cycle and stays there, and the DAC thermometer in each phase 2 is the code that DOUT shows a cycle later; x1 and x2 hold 0.200 and 0.194 V differential, as they should with the input on a DAC level; over eight whole cycles VDDA delivers 593 uA and VDDD 63 uA with the logic in d_cosim.

## The comparator rows on the drawn core

The comparator bench now takes flash8's netlist as the configuration gives it, the merged extraction, and cuts the input that the eight comparators share into one input each, so that the eight searches still run side by side: a device on the input goes to the comparator whose nets it touches, a wire capacitor from the input to a comparator's own net, tap or output goes with that comparator, and one to a net they all share (the rails, the strobe) is split evenly among the eight, 27.4 fF of the 59.6 fF on the input. The bench adds the second ladder string, as before. Through the same bench, the schematic flash8 gave the figures of the schematic comparators to the last digit at fast_hot in the narrow mode with 30 samples (3.695 mV at the lowest tap and 2.307 mV at 0.475 V, runs s28/comp_fh_sch and s27/comp). The drawn core gave 2.690 and 2.692 mV there, and 2.249 and 2.027 mV at the highest tap and at 0.525 V (run s28/comp_fh), with decision times of 1.98 ns at most. The two netlists list their devices in another order, so the same seed does not give a device the same mismatch draw in both, and the two figures are two estimates of the sigma from 30 samples each. The bench took about 7% more time on the drawn core.

The flash8 configuration keeps Magic's own extraction, which its DRC, LVS and decision-time bench judge. `tests/test_merge_fingers.py` checks the merge on a written case (tests/cases/extracted_fingers.spice).
