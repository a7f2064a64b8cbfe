# ota: in-band noise of int1

## Symptom

The first cut's noise bench gave 102 uVrms in band at typical in the wide mode (58 uVrms sampled in phase 2, 84 uVrms below the band edge) and 356 to 637 uVrms at the hot corners, against a budget of 35 uVrms. Its own figures did not agree either. The 1 kHz density it printed, about 400 nV/rtHz at the input, integrates to 38 uVrms over 10 Hz to 96 kHz with a 1/f slope, not 84.

## Cause

Most of the gap was in the bench's referral rules, and the rest was OTA flicker noise.

- The sampled term read x1 in a static phase 2 and multiplied it by Cf/Cs = 2. Cs1 leaves the summing node with the charge Cs1 v_S, and v_S = beta x1 by charge balance, so the factor is beta, about 0.63. By that rule the first cut's sampled OTA term is 12 to 15 uVrms.
- Below the band edge the bench took two thirds of all the noise at x1. The on summing switches and the off VCM switches put junction and gate current noise into the summing node, and a static phase 2 integrates it on Cf, which gives a 1/f^2 spectrum at x1. At typical this was 82% of the 84 uVrms (the input pair and loads gave 18%), and at the hot corners it was nearly all of the total. The sampled loop takes i/fs of charge a cycle, which is i/(fs Cs1) at the input, and here that comes to 0.1 to 1.6 uVrms. The 400 nV/rtHz at 1 kHz was the same mixture.
- The OTA's own noise, read across the sampling array, has a slope of exactly 1/f from 10 Hz to 100 kHz. On the first cut it is 302 nV/rtHz at 1 kHz at typical and integrates to 29 uVrms in the wide band, and to 36 uVrms at slow_hot, the worst corner. The input pair gave 54% of that power and the first-stage loads 45%. The 71% share and the slope steeper than 1/f that the plan quoted came from the x1 reading, so the input devices needed about three times their gate area, not ten.

With the corrected rules the first cut gave these totals (`signoff sim signoff/inuflashmod.toml noise --corner C --at mode=M` at commit 06dfd6d):

| corner | wide | narrow |
|---|---|---|
| typ | 32.8 uVrms | 29.4 uVrms |
| slow_cold | 28.9 uVrms | 26.5 uVrms |
| slow_hot | 39.5 uVrms | 35.6 uVrms |
| fast_hot | 36.9 uVrms | 32.5 uVrms |

## Fix

The bench holds int1 static in each phase and writes the spectrum of every device: phase 1 across the sampling array, phase 2 across the array and at x1. `scripts/noise_post.py` refers them to the input and prints each term.

| term | rule |
|---|---|
| ktc_phase1 | all of phase 1 across the array above the band edge, folded by 1/OSR |
| ktc_phase2 | devices outside the OTA, phase 2 across the array above the band edge, folded by 1/OSR |
| ota_sampled | OTA devices, phase 2 across the array above the band edge, folded by 1/OSR |
| ota_flicker | OTA devices, phase 2 across the array from 10 Hz to the band edge, factor 1 |
| other | devices outside the OTA, phase 2 at x1 from 10 Hz to the band edge, as a current i = 2 pi f Cf x1 referred by i/(fs Cs1) |

The band edge splits each spectrum, so the OTA's white floor below it is counted directly as well as folded, which overstates the total by a few percent. The script also prints three checks: ktc_ratio (phase 1 against 2kT/Cs1), ota_1khz_nv and beta_10khz (the ratio of the OTA's noise across the array to that at x1). The kit's switches give ktc_ratio from 0.91 (fast_hot) to 1.23 (slow_cold), and the estimate takes them as modelled.

OTA1's input pair went from 20u/0.3u to 60u/0.3u and its loads from 20u/0.5u to 40u/1u. The pair's flicker power falls with its width, because it stays in weak inversion. Lengthening it instead raised the noise (39.8 uVrms with 20u/1.2u at slow_hot in the wide mode), since the pair then leaves weak inversion and its gm falls. Doubling both W and L of the loads refers a quarter of their flicker power to the input. OTA2 keeps the old sizes through the cell's defaults. The larger first stage needed changes elsewhere in the OTA (ota-first_stage_size.md).

In-band totals after the fix (`signoff sim signoff/inuflashmod.toml noise --corner C --at mode=0,1` at commit 601b793), with the worst terms at slow_hot in the wide mode: kT/C 9.3 and 6.4 uVrms in the two phases, sampled OTA 10.0 uVrms, OTA flicker 17.2 uVrms, other 0.5 uVrms.

| corner | wide | narrow |
|---|---|---|
| typ | 19.1 uVrms | 18.4 uVrms |
| slow_cold | 17.2 uVrms | 16.8 uVrms |
| slow_hot | 22.9 uVrms | 22.0 uVrms |
| fast_hot | 21.1 uVrms | 20.4 uVrms |

The 20 uVrms stretch goal is still missed at both hot corners.
