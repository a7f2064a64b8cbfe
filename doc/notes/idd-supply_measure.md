# idd: supply measure

## Symptom

The first idd deck stopped with "no such vector as v(pa_00)" and printed no supply current.

## Cause

The measures averaged `par('-1e6*i(VDDA)')`, which ngspice evaluates as a new vector, while the deck's `.control` block saved only i(VDDA) and i(VDDD). A second attempt with a `.control` run evaluated the measures twice, and the param measure failed the second time.

## Fix

The deck averages i(VDDA) and i(VDDD) directly, forms supply_ua with a param measure, and uses a plain `.save` with no `.control` block.
