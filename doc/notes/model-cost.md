# model: cost of the model bench and the agreement runs

The model, its characterisation and the DC agreement were costed by hand runs through `signoff sim` before they joined CI, with `.options acct` in every characterisation deck. CPU figures are user time of the whole command on this machine, with two to four runs side by side.

## Where the time goes

| part | CPU | iterations | runs |
|---|---|---|---|
| DAC and feedback capacitors, one AC point | 0.7 to 1.8 s | | integrator characterisation's own runs at every corner |
| integrators of one mode: operating point, one AC sweep in each phase, one large-step transient | 6 to 13 s | 655 to 680 | model_typ3 and the same at every corner |
| noise bench of one mode | about 3 s | | noise_char |
| threshold search of one mode, 42 strobes of the quantizer behind int2's impedance | 95 to 130 s | about 28,000 to 33,000 | model_typ3, model_fh |
| model runs of one mode, 8 tones and the common-mode run, 16,896 cycles each | about 1 s | | model_typ3 |
| model bench, both modes, thresholds searched once | 152 s | | model_typ3 |
| DC agreement after a dc run: capacitors, integrators and thresholds of its mode, one model run | 131 to 146 s | | hand runs on dc_typ_w05, dc_sc_wm05, dc_typ_n0 |

The threshold search is the cost. A strobe of the two flashes needs about 600 Newton iterations for the decision, the reset and the quiet time, and each of the 16 thresholds needs its own strobes, because the eight comparators of a flash share their input.

## What was cut

- The model runs in Verilator. Icarus took 100 to 230 us a cycle on the loop, about 60 s of CPU for the 32 tones of a model bench run, and Verilator takes 3 us a cycle.
- The model bench searches the thresholds once, in the narrow mode, for both modes (scripts/model_bench.py). At typical the narrow mode's thresholds sat 8 to 16 mV above the wide mode's (run model_typ2, which searched both).
- The searches end in a 4 mV bracket instead of 1 mV, 42 strobes a search instead of 51. Searching the inner taps over +-28 mV instead of +-60 mV would have saved six more, but at fast_hot a mismatch sample's threshold fell by more than 28 mV from tap 7 to tap 6 and its search did not bracket (run model_fh).
- The planted DAC unit fault reruns the model with its DAC as drawn and every other block ideal (bench model_dac, about 6 s) instead of the twelve mismatch runs of a locked model row. A first version reran a full nominal model run at typical, which ran alone at the end of the sign-off's runs and again in the fault check, about 7 minutes of wall time in the clean-clone run of 6d88dfb.
- The sine bench's comparison with the model, about 130 s of CPU on each of five runs, is left out of CI and listed as open (sine_model in signoff/pending).
- A search of only the taps near the DC input's fixed point would have cost about half, but the model's start-up visits codes 0 to 8 at +-0.5 FS (x2p from 0.376 to 0.816 V at slow_cold and typical), so every threshold is searched.

## Recovered elsewhere

The supply bench, which runs the logic as the kit's transistors at about 48 s a cycle, now runs 16 cycles and averages the last 8 instead of 24 and 16. At typical in the wide mode it read 677.4 uA against 676.6 uA in the clean-clone run of 80be6f3 (run idd16_w), with 8 cycles fewer in each of its two runs, about 13 CPU-min. The narrow mode was not rerun; its 184.9 uA stands 47% below its limit.

## Added to a sign-off

| part | runs | CPU |
|---|---|---|
| model bench, mismatch samples of the locked rows | 12 | about 33 min |
| model with the drawn DAC, and its planted fault | 2 | about 0.2 min |
| DC agreement in the dc runs' post script | 15 | about 35 min |
| supply bench, 8 cycles fewer in each of two runs | 2 | about -13 min |
| total | | about 55 CPU-min |

## The clean-clone run of 6d88dfb

`.ci/run` on a clean clone of 6d88dfb with an empty HOME took 6,115 s (101.9 minutes) and 743.2 CPU-min on this machine, and ended SIGNOFF FAIL on the two first-cycles agreement rows at slow_hot, 0 FS, which the next commits mend (scripts/dc_post.py). A whole-circuit cycle cost 12.09 s against 10.45 s in the run of 80be6f3, 16% more for about the same Newton iterations a cycle (752 to 872), so the machine ran slow that day. The dc runs ran in chains of three on a core, each with its post script of about 2.5 minutes, and the last, in the narrow mode, ended 89 minutes into the sign-off; the block benches and the model runs ended 5 minutes later, and the nominal model run and the faults took the last 7.

## The logic, the flow and the decided comparators

Each part below was timed alone (`/usr/bin/time` of one `signoff sim` or of the script, on this machine, before it joined CI).

| part | runs in a sign-off | CPU |
|---|---|---|
| logic bench and reset test under Icarus (scripts/logic_bench.py) | 1, and 1 for its planted fault | 2.4 s a run |
| flow to detailed routing and two timing sessions (scripts/flow.py, 3 cores) | 1 | 72 s (54 s wall) |
| stab bench with the decided case of OTA2, 16 runs | 16, and 4 for its planted fault | 204 s against 261 s before, with 8,174 Newton iterations against 18,540 |
| total | | about 1 CPU-min more, less the stab bench's 1 |

The flow runs with the whole-circuit runs at the start of the sign-off, so it adds no wall time unless cores are idle then.
