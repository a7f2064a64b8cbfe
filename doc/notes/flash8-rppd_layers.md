# flash8: ladder resistors missing after the first GDS

## Symptom

LVS of the first full core found no rppd at all ("the resistor at (63.12, 3.25) has no EXTBlock (111/0), so it is no device") and left every tap without its ladder ends.

## Cause

Magic's IHP output style writes the rppd body on PolyRes (128/0) only. It leaves out EXTBlock, and it also leaves out GatPoly under the body, which the kit's own rppd cell draws.

## Fix

`layout/rppd.py` runs in KLayout after Magic has written the GDS. In every cell that holds a PolyRes body it adds GatPoly under the body and one EXTBlock rectangle over the whole row of units, 0.2 um beyond the poly. A block per unit failed EXTB.b (0.31 um), since the units stand 0.48 um apart. Magic reads the result back as rppd, so the sign-off extraction finds all thirteen units and drops the two shorted dummies.
