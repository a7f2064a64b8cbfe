# model: input sampled before the bench had moved it

## Symptom

The model with ideal blocks (unit gains 1/16 and 1/4, no leak, no settling error, thresholds on the taps) gave other codes than the ideal second-order loop from the fifth cycle after reset on (tests/test_loop_model.py, 0.7 FS sine). Its x1 after the first phase 2 was zero where the loop gives a1 u = 7.2 mV of the 14.4 mV input.

## Cause

int1 took its sample with `sampled <= #(sample_delay) in` at the falling edge. An intra-assignment delay reads its right side at once, so the sample was the input as the bench had set it at the rising edge, half a cycle earlier, and at the first falling edge after reset the input before release, zero. The bench's table also printed the input as last set at a clock edge, so the sine post read the model's input half a cycle off and gave it 0.46% FS of tracking error.

## Fix

The integrator waits the sample delay (falling edge to P1A, 0.5 ns) and then reads its input, and the bench prints the input at the time of each row. The ideal model now gives the ideal loop's codes until a near tie at a threshold sends it another way after about 185 cycles, and a tracking error of 0.065% FS with the sine post's latency of three cycles against 1.80 and 1.81% with two and four.
