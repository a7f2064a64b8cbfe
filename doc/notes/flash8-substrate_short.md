# flash8: VSSA and VSSD shorted through the substrate

## Symptom

The first extraction of one comparator column failed LVS with "the ports VSSA and VSSD are shorted (that net is the substrate's)".

## Cause

The kit's standard cells tie their own substrate to VSS inside each cell, and the analog rows tie it to VSSA. Both taps reach the one p-substrate, which Magic extracts as a single node. The schematic keeps the latch's NMOS bodies on VSSD and the comparators' on VSSA.

## Fix

The standard-cell row lies under Magic's digital-substrate marker (`digisub`, written as GDS 16/0), with 0.6 um of margin and no analog tap inside it. Magic then extracts the substrate under the logic as a node of its own, which the cells' taps join to VSSD. The kit's KLayout deck has no rule on that layer. Physically the two grounds still meet through the substrate's resistance, as they do in every mixed-signal block of this kit.
