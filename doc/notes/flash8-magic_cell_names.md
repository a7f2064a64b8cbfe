# flash8: generated cells written twice to the GDS

## Symptom

The GDS held each transistor cell twice, once as `sg13_lv_nmos_2ACNYD` and once as `build/layout/cells/sg13_lv_nmos_2ACNYD`, and Magic reported 89 problems while writing it.

## Cause

The script reads each generated cell's contacts back from its .mag file. Saving a cell to a path outside the working folder made Magic load it again under the path's name when it was placed.

## Fix

The script saves a flattened copy of each generated cell, from inside the work folder and under another name, and deletes the copy after reading it. The generated cell itself stays in memory only.
