# ota: latched state under reset

## Symptom

The first settling run measured 37 ns for the first step after reset, against 16 ns for the same step later. The output common mode had been at VSSA through the reset cycle, swung to 0.9 V after release and took about ten cycles to return to VCM. Operating points that fell back to gmin stepping landed in the same state, at slow_cold in the stability bench too.

## Cause

Reset shorts each feedback capacitor, so the OTA inputs follow its outputs. That loop has a second stable state: inputs and outputs near VSSA, tail off, first-stage outputs high, second-stage PMOS off and the fixed half of the sinks holding the outputs down. All-zero supplies start there. A run started in the working state stays in it through reset, so normal operation does not reach it.

## Fix

The settling bench starts in phase 1 with `.ic` on the outputs, summing nodes and CMFB nodes. The stability and noise benches hold the summing nodes at VCM through 1 TH with the outputs' differential fed back, as the charge on Cs and Cf does, and the stability bench fails when a common mode is more than 20 mV from VCM.

Start-up from zero supplies is still open. After reset is released the integrators recover in about ten cycles, which the system benches discard. A reset that does not tie the inputs to the outputs, and a start-up bench, are still to come.
