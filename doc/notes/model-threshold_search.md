# model: threshold search in a train of strobes

## Symptoms

- Two early narrow-mode searches ended with brackets wider than their last step, so the threshold check refused them.
- A narrow-mode search at slow_cold stopped with "timestep too small" at a rising CLK edge.
- A mismatch sample at fast_hot ended with "the threshold is not bracketed" on flash xn's comparator 6 (run model_fh).

## Causes

- The search's steps are the areas of PWL gate pulses, and their times were printed to six digits. At the narrow mode's 325.5 ns period that rounded the areas by up to 1%, so the levels did not land where the bisection expected.
- In phase 2 nothing moves for tens of nanoseconds, so ngspice took a step of about 7 ns straight into the CLK edge and the strobe that follows it, and could not recover.
- Behind int2's impedance the top comparator sits far higher above its tap than the one below it. The inner taps were searched over +-28 mV around the last tap's threshold, and that sample's threshold fell by more than 28 mV from tap 7 to tap 6.

## Fixes

- The PWL times are printed with enough digits to keep the areas, and a test checks the areas in the written deck (tests/test_char_thresholds.py).
- Breakpoints 2, 1.5, 1 and 0.5 ns before every rising CLK edge, so no long step of phase 2 runs into the strobe.
- Every tap after the first is searched over +-60 mV again; the same fast_hot samples then bracketed (run model_fh2).
