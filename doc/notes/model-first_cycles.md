# model: the first cycles' agreement hung on a decision at VCM

## Symptom

In the clean-clone run of 6d88dfb the nominal model's x1 and x2 in the first two cycles after reset release agreed with the transistors to 0.05 to 0.15 mV (x1) and 0.06 to 0.83 mV (x2) in eleven of the twelve wide-mode DC runs, but differed by 49.3 and 195.3 mV at slow_hot, 0 FS.

## Cause

In the second cycle the transistors' DAC took code 3 and the model's code 4. Both decided on x2 = -0.9 mV, so both flash inputs sat within a millivolt of VCM, and at slow_hot the threshold of comparator 3 of each flash lies near 0.600 V in operation. Which way each comparator went there decided whether the difference code was 0 or -1. The model's thresholds are searched to 4 mV, so the comparison measured that decision rather than the integrators it was written for.

## Fix

The DC post script drives the model's DAC with the transistors' own codes for the compared cycles (the model bench's `+codes`), read from DOUT one cycle later. On the runs of 6d88dfb this gave at most 0.15 mV on x1 and 0.83 mV on x2 at every corner and input, slow_hot at 0 FS included (0.05 and 0.26 mV). Over four cycles x2 drifted apart by up to 4 mV on the same codes, as much as a2 off by 2% gives, so two cycles are compared. The mean-code agreement still runs the model on its own decisions.
