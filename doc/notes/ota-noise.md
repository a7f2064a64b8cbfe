# ota: in-band noise of int1

## Symptom

The noise bench estimates 102 uVrms in band at typical in the wide mode, against the 20 uVrms stretch goal and the about 63 uVrms that 72 dB allows at -1 dBFS. Phase 1 (kT/C of Cs1) gives 7.6 uVrms, as planned.

## Cause

Two OTA terms dominate, both from the input pair and the first-stage loads. The thermal noise sampled onto Cf at the end of phase 2 is set by the Miller capacitor rather than Cs1: about kT/Cc over the loop bandwidth, 58 uVrms at the input with Cc = 1.2 pF. The flicker noise of the same devices is not sampled away by the delaying integrator and adds 84 uVrms from 10 Hz to 96 kHz (about 400 nV/rtHz at 1 kHz at the input).

## Fix

Not done yet. The input pair (20u/0.3u) and loads (20u/0.5u) need several times their gate area for the flicker term, and Cc with gm1 must grow together for the thermal term, which costs current. The estimate runs as the stretch row and gates nothing.
