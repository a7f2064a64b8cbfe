# ota: CMFB polarity

## Symptom

The first cut drove half of the first-stage PMOS loads from the CMFB node. Its operating point put both outputs at VSSA.

## Cause

A switched-capacitor CMFB does not invert. From a first-stage load gate to the output the path inverts twice (the load, then the PMOS second stage), so that loop was positive. The tail has the same sign.

## Fix

The CMFB drives half of each second-stage NMOS sink (M7C, M8C), which inverts once. The first stage sets its own common mode: the loads take their gate from the midpoint of two 300 kohm rhigh resistors between D1 and D2, a diode for the common mode that leaves the differential gain to the output resistances.
