# dac_unit input switch: finger width

## Symptom

The first cut of the 300 fF unit used 20 um input transmission gates drawn as one finger. At slow_cold the bottom plate took 20 ns to settle within 0.1% onto a mid-rail input (0.6 V), against about 7 ns expected from a DC sweep of 10 um devices. An AC run of the gate into 326 fF gave a time constant of 3.1 ns, so about 9 kohm.

## Cause

The mid-rail conductance of sg13_lv_pmos collapses for fingers wider than 10 um. At ss, -40 C, 1.08 V and 0.6 V on both terminals we measured (small-signal, per um of width):

| finger width | NMOS uS/um | PMOS uS/um |
|---|---|---|
| 1 um | 0.35 | 13.0 |
| 5 um | 1.14 | 14.4 |
| 10 um | 2.27 | 14.4 |
| 20 um | 4.50 | 1.9 |

The same drop shows at typ (52 to 20 uS/um), so it is the model's width range and not a corner effect. The NMOS improves with finger width, which is why a 10 um sweep could not be scaled to one 20 um finger.

## Fix

- The input and reference switch widths come with their own finger counts (`input_ng`, `ref_ng`), and no finger is wider than 10 um.
- The 300 fF unit uses 30 um in three fingers for each input device. The worst point moves to about 0.58 V, where the gate is 2.5 kohm at slow_cold, and the worst bottom-plate settling in benches/dac.sp is 6.3 ns.
