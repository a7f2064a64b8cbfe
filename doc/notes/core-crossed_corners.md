# core: blocks at the crossed corners

The locked corners move transistors, passives and supply together. The specification's ranges also allow crossings that none of them is, so each block's shortest bench was run once outside CI, on a scratch configuration that holds the same rows and benches with these corners in place of the locked ones (`signoff sim ... --samples 0`, runs in runs/crossed):

| corner | devices | supply | temperature | rppd, cmim |
|---|---|---|---|---|
| ss_cold_fastrc | ss | 1.08 V | -40 C | bcs |
| ff_low_hot | ff | 1.08 V | 105 C | bcs |
| ff_high_cold | ff | 1.32 V | -40 C | bcs |
| sf_cold, sf_hot | sf | 1.2 V | -40 C, 105 C | typ |
| fs_cold, fs_hot | fs | 1.2 V | -40 C, 105 C | typ |

The stability rows set their own temperatures (-40 and 105 C), so at sf and fs they read the same at both.

## Results

Every row that the benches print was met at every crossing, except the clock generator's supply rows, which the specification states at typical alone.

| row | worst at the crossings | where | limit |
|---|---|---|---|
| stab_ota1 | 63.8 deg | ss_cold_fastrc, narrow, 105 C | 60 deg |
| stab_ota2 | 71.1 deg | ff_high_cold, narrow, -40 C | 60 deg |
| stab_ota1_cm | 78.7 deg | sf, wide, -40 C | 45 deg |
| stab_ota2_cm | 69.3 deg | sf, wide, -40 C | 45 deg |
| settle_int1_wide | 24.8 ns | fs_hot | 35 ns |
| settle_int2_wide | 21.9 ns | fs_hot | 35 ns |
| settle_int1_narrow | 73.6 ns | sf_hot | 140 ns |
| settle_int2_narrow | 42.2 ns | fs_hot | 140 ns |
| startup | 30.8 mV | ff_high_cold, narrow | 50 mV |
| startup_reset_diff | 0.0012 mV | ss_cold_fastrc, wide | 10 mV |
| comp_tdec_t1 (slowest tap) | 3.24 ns | ss_cold_fastrc, narrow | 5 ns |
| cm_step | 0 codes at all 42 points | | 1 code |
| clkgen_gap_min | 1.096 ns | ff_high_cold, wide | 1.0 ns |
| clkgen_gap_max | 1.691 ns | ss_cold_fastrc, narrow | 2.5 ns |
| clkgen_advance | 0.303 ns | ff_high_cold, narrow | 0.3 ns |
| clkgen_phase_wide | 38.65 ns | ss_cold_fastrc | 38 ns |
| dac_settle | 5.52 ns | ss_cold_fastrc | 10 ns |
| bias_ib1_wide | 19.7 to 20.5 uA | | 18 to 22 uA |
| bias_idd_wide | 30.8 uA | ff_high_cold | 40 uA |
| clkgen_idd_wide, typical only | 56.5 uA | ff_high_cold | 50 uA at typical |

- The comparator runs took the comparators of doc/notes/comp-fast_hot_offset.md (run comp2). Without mismatch their systematic offsets lie between -8.0 and +1.4 mV at every crossing. With the earlier comparators they reached -14.5 mV at ss_cold_fastrc (run comp).
- ff at 1.32 V and -40 C is the fast extreme of the clock generator. Its delay-cell feedback first gave a 0.818 ns gap there (doc/notes/clkgen-fast_cold_gap.md), and the RC feedback now gives 1.096 ns. The early end of P1A is 3 ps above its row there.
- The startup and settle runs were taken before that comparator change. In both the quantizer only loads x2.
- The offset rows' mismatch samples were not run at the crossings.

## OTA2 with the comparators decided

The stab bench's third case, OTA2 holding in phase 1 with the comparators strobed and decided (doc/notes/integrator-int2_decided_load.md), came after the runs above, so the stab bench was run again at the crossings with the same scratch configuration (run s31/crossed/stab, both modes at -40 and 105 C). Every stab row was met. The decided case binds stab_ota2 at each crossing, and its worst is ff_high_cold, narrow, -40 C, where the bench reads the same as fast_hot, since the rows set the temperature:

| crossing | stab_ota2, worst | stab_ota2_cm, worst |
|---|---|---|
| ff_high_cold | 60.82 deg, narrow, -40 C | 71.98 deg, wide, -40 C |
| ff_low_hot | 62.57 deg, narrow, -40 C | 73.55 deg, wide, -40 C |
| sf_cold | 63.34 deg, narrow, -40 C | 69.87 deg, wide, -40 C |
| fs_cold | 64.44 deg, narrow, -40 C | 69.91 deg, wide, -40 C |
| ss_cold_fastrc | 66.41 deg, narrow, -40 C | 73.58 deg, wide, -40 C |

stab_ota1 and stab_ota1_cm kept their figures above (63.84 and 78.72 degrees).
