# comp: hysteresis from the SR latch

## Symptom

With the SR latch (two sg13g2_nand2_1) driven straight from the StrongARM outputs, the comparator at 0.525 V decided Q = 0 at +6 mV in periodic operation, although a single strobe from rest put its threshold at +1 mV. The ±5 mV decision-time measure then never found its edge.

## Cause

Only the latch gate whose other input is high toggles. Its output swings while OA or OB falls through mid-rail, which happens before regeneration is complete, and the Miller charge lands on one side only. The side that held the last decision is favoured, by more than 5 mV.

## Fix

Each StrongARM output drives an sg13g2_inv_1, and the inverters drive the latch (NOR for comp_n, NAND for comp_p). Both inverters switch on every strobe, so OA and OB see the same load whatever Q holds. The search threshold and the periodic ±5 mV decisions now agree at every tap. The two inverters add four transistors per comparator.
