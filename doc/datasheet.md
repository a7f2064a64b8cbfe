# inuflashmod datasheet

inuflashmod is a second-order switched-capacitor delta-sigma modulator for one
baseband channel of a low-IF receiver, on IHP SG13G2 with `sg13_lv` devices.
It converts a differential input of 0.4 V full scale into a 9-level code at an
oversampling ratio of 64, in a 96 kHz band (wide mode) or a 24 kHz band
(narrow mode). Common-mode noise on the loop filter's outputs is rejected
digitally: each output is quantized single-ended by a 9-level flash, the logic
subtracts the two codes into a 17-level difference, and a first-order
requantizer with LFSR dither reduces it to the 9 levels of an 8-unit
thermometer DAC (Fogleman and Galton, "A Digital Common-Mode Rejection
Technique for Differential Analog-to-Digital Conversion", Section II.B).

## Pins

| pin | direction | function |
|---|---|---|
| VDDA, VSSA | supply | analog, 1.08 to 1.32 V |
| VDDD, VSSD | supply | clock generator, DAC gates, latches and logic, 1.08 to 1.32 V |
| CLK | in | 12.288 MHz (wide) or 3.072 MHz (narrow), 50% duty |
| RST_N | in | low clears both integrators and the requantizer, loads the LFSR seed and sets the DAC code to 4 |
| MODE | in | 1 wide, 0 narrow, static while converting |
| INP, INN | in | differential input around VCM, full scale 0.4 V differential |
| VREFP, VREFN, VCM | in | 0.80, 0.40 and 0.60 V references |
| IREF | in | 5 uA bias reference into the IP |
| DOUT[3:0] | out | code 0 to 8, v = (DOUT - 4)/4 FS, registered on the rising CLK edge |

## Modes

| | wide (MODE = 1) | narrow (MODE = 0) |
|---|---|---|
| clock | 12.288 MHz | 3.072 MHz |
| signal band | 96 kHz | 24 kHz |
| oversampling ratio | 64 | 64 |
| each phase | at least 38 ns | at least 152 ns |
| supply current limit at typical | 1.0 mA | 0.35 mA |

The mode pin sets the OTA bias currents through the bias block. The clock
generator's non-overlap gaps are the same in both modes.

## Operating conditions

| parameter | range |
|---|---|
| VDDA, VDDD | 1.08 to 1.32 V |
| junction temperature | -40 to 105 C |
| VREFP - VREFN | 0.4 V, from low-impedance references (the benches use 10 ohm) |
| input source | each side through 100 ohm in the whole-circuit benches |
| IREF | 5 uA |

Every row is signed off at four corners: typ (tt, 1.20 V, 27 C), slow_cold (ss,
1.08 V, -40 C), slow_hot (ss, 1.08 V, 105 C) and fast_hot (ff, 1.32 V, 105 C),
with the kit's worst-case and best-case resistor, capacitor and HBT corners
beside the slow and fast devices. Each block's shortest bench was also run
once at the crossings that these ranges allow (slow devices with fast
passives, fast devices cold or at low supply, sf and fs), and every row was met
there except the clock generator's supply current, whose limit the
specification states at typical alone (doc/notes/core-crossed_corners.md). The
clock generator's smallest gap at ff, 1.32 V and -40 C was 0.818 ns before its
feedback was changed to an RC delay, and 1.096 ns after
(doc/notes/clkgen-fast_cold_gap.md).

## Timing and reset

The logic's accumulator, LFSR and DOUT registers clock on the rising CLK edge,
and the clock generator starts phase 1 and the comparators' strobe at least
1 ns later. The DAC thermometer is registered on the falling edge and held
until the next one, so it is stable through all of phase 2. DOUT answers the
input that int1 sampled three cycles before the DOUT is read in the middle of
a cycle: two cycles through the loop, the DOUT register, and the half cycle
from the rising edge to the sampling edge.

Reset shorts each integrator's feedback capacitors and ties its summing nodes
to VCM, so both OTAs start in closed loop from any supply history. With the
supplies and references ramped from zero in 1 us and reset released 1 us
later, the common modes of both integrators' outputs stay within the startup
row's 50 mV of VCM at the end of phase 2 in each of the first four cycles.

## Performance

Each row is the worst over the corners, modes, inputs and mismatch samples
that it names. "transistors, extracted quantizer" means the whole modulator on
transistors with both flashes as the extraction of the drawn core and every
other block from its schematic; "extracted" means the drawn core alone; the
model is the real-number loop around the RTL, with every block characterised
on transistors at the same corner and sample. The cm_step row drives each flash
input of the extracted quantizer through 200 ohm and 0.5 pF in place of int2, a
source stiffer than int2 in phase 1, so the row's margin is not the margin that
int2 leaves. The SNDR and common-mode rows are judged on the model with one
tone near a seventh of the band, 12.75 kHz in the wide mode and 3.19 kHz in the
narrow mode. The noise row is an estimate from `.noise`, since ngspice
has no periodic noise analysis. The rows with least margin are stab_ota2, where
OTA2 holds x2 in phase 1 with the comparators strobed and decided (60.82
against 60 degrees, doc/notes/integrator-int2_decided_load.md), the routed
logic's hold slack (0.11 ns), and the clock generator's smallest gap (1.115
against 1 ns).

<!-- rows: generated by scripts/datasheet_table.py -->

From the clean-clone sign-off of commit 93ff1f7 (`bash .ci/run` with an empty HOME), written by `scripts/datasheet_table.py` from signoff's spec/table.md.

| row | limit | worst | unit | where | simulated on | status |
|---|---|---|---|---|---|---|
| sine_wide | at most 1 | 0.1476 | %FS | slow_cold mode=1 | transistors, extracted quantizer | met |
| sine_narrow | at most 1 | 0.0989 | %FS | typ mode=0 | transistors, extracted quantizer | met |
| idd_wide | at most 1000 | 677.37 | uA | typ mode=1 | transistors, extracted quantizer, logic as cells | met |
| idd_narrow | at most 350 | 185.53 | uA | typ mode=0 | transistors, extracted quantizer, logic as cells | met |
| logic_bench | at most 0 | 0 | checks | typ | RTL and model | met |
| logic_reset | at most 0 | 0 | bits | typ | RTL and model | met |
| flow_setup | at least 0 | 0.8726 | ns | typ | routed logic | met |
| flow_hold | at least 0 | 0.1108 | ns | typ | routed logic | met |
| flow_route | at most 0 | 0 | violations | typ | routed logic | met |
| dc_mean_wide | at most 1 | 0.2604 | %FS | typ mode=1 vin=0.5 | transistors, extracted quantizer | met |
| dc_mean_narrow | at most 1 | 0.2604 | %FS | typ mode=0 vin=-0.5 | transistors, extracted quantizer | met |
| agree_wide | at most 0.5 | 0.26042 | %FS | typ mode=1 vin=-0.5 | model against transistors, extracted quantizer | met |
| agree_narrow | at most 0.5 | 0.26042 | %FS | typ mode=0 vin=-0.5 | model against transistors, extracted quantizer | met |
| model_sndr_wide | at least 72 | 77.043 | dB | slow_hot sample 2 | model | met |
| model_sndr_narrow | at least 72 | 77.165 | dB | slow_hot sample 2 | model | met |
| model_cm_wide | at most 1 | 0.45412 | dB | slow_hot sample 3 | model | met |
| model_cm_narrow | at most 1 | 0.12606 | dB | slow_hot sample 3 | model | met |
| stretch_sndr_narrow (stretch) | at least 80 | 77.165 | dB | slow_hot sample 2 | model | missed (stretch) |
| stretch_noise (stretch) | at most 20 | 22.904 | uVrms | slow_hot | schematic | missed (stretch) |
| cm_step | at most 1 | 0 | codes | typ mode=0 vin=-0.5 | extracted quantizer, each flash input through 200 ohm and 0.5 pF in place of int2 | met |
| settle_int1_wide | at most 35 | 31.357 | ns | slow_cold mode=1 | schematic | met |
| settle_int2_wide | at most 35 | 27.364 | ns | slow_cold mode=1 | schematic | met |
| settle_int1_narrow | at most 140 | 87.152 | ns | slow_hot mode=0 | schematic | met |
| settle_int2_narrow | at most 140 | 50.103 | ns | slow_hot mode=0 | schematic | met |
| startup | at most 50 | 28.215 | mV | slow_cold mode=1 | schematic | met |
| comp_offset_low | at most 4 | 2.6902 | mV | fast_hot mode=0, sigma of 30 samples | extracted | met |
| comp_offset_high | at most 4 | 2.6301 | mV | slow_hot mode=0, sigma of 30 samples | extracted | met |
| comp_tdec_low | at most 5 | 3.7602 | ns | slow_hot mode=0 | extracted | met |
| comp_tdec_high | at most 5 | 2.7273 | ns | slow_hot mode=0 | extracted | met |
| stab_ota1 | at least 60 | 67.698 | deg | fast_hot mode=0 temp=105 | schematic | met |
| stab_ota2 | at least 60 | 60.817 | deg | fast_hot mode=0 temp=-40 | schematic | met |
| stab_ota1_cm | at least 45 | 78.488 | deg | slow_cold mode=1 temp=-40 | schematic | met |
| stab_ota2_cm | at least 45 | 67.232 | deg | slow_cold mode=1 temp=-40 | schematic | met |
| comp_offset_t1 | at most 4 | 2.6922 | mV | fast_hot mode=0, sigma of 30 samples | extracted | met |
| comp_offset_t2 | at most 4 | 2.0493 | mV | typ mode=0, sigma of 30 samples | extracted | met |
| comp_tdec_t1 | at most 5 | 4.0619 | ns | slow_cold mode=0 | extracted | met |
| comp_tdec_t2 | at most 5 | 2.8599 | ns | slow_hot mode=0 | extracted | met |
| dac_settle | at most 10 | 6.3466 | ns | slow_cold | schematic | met |
| clkgen_gap_min | at least 1 | 1.115 | ns | fast_hot mode=0 | schematic | met |
| clkgen_gap_max | at most 2.5 | 2.052 | ns | slow_cold mode=0 | schematic | met |
| clkgen_delay | at least 1 | 1.7916 | ns | fast_hot mode=0 | schematic | met |
| clkgen_advance | at least 0.3 | 0.37769 | ns | fast_hot mode=1 | schematic | met |
| clkgen_phase_wide | at least 38 | 38.296 | ns | slow_cold mode=1 | schematic | met |
| clkgen_phase_narrow | at least 152 | 160.36 | ns | slow_cold mode=0 | schematic | met |
| clkgen_idd_wide | at most 50 | 48.271 | uA | typ mode=1 | schematic | met |
| clkgen_idd_narrow | at most 12.5 | 12.073 | uA | typ mode=0 | schematic | met |
| bias_ib1_wide | at least 18, at most 22 | 19.676 | uA | slow_hot mode=1 | schematic | met |
| bias_ib1_narrow | at least 4.5, at most 5.5 | 5.0974 | uA | fast_hot mode=0 | schematic | met |
| bias_ib2_wide | at least 9, at most 11 | 10.159 | uA | fast_hot mode=1 | schematic | met |
| bias_ib2_narrow | at least 2.25, at most 2.75 | 2.5577 | uA | fast_hot mode=0 | schematic | met |
| bias_idd_wide | at most 40 | 30.472 | uA | fast_hot mode=1 | schematic | met |
| bias_idd_narrow | at most 25 | 7.6552 | uA | fast_hot mode=0 | schematic | met |
| agree_first_x1_wide | at most 1 | 0.1453 | mV | fast_hot mode=1 vin=0.5 | model against transistors, extracted quantizer | met |
| agree_first_x1_narrow | at most 1 | 0.093586 | mV | typ mode=0 vin=-0.5 | model against transistors, extracted quantizer | met |
| agree_first_x2_wide | at most 2 | 0.83479 | mV | slow_cold mode=1 vin=0.5 | model against transistors, extracted quantizer | met |
| agree_first_x2_narrow | at most 2 | 0.5769 | mV | typ mode=0 vin=-0.5 | model against transistors, extracted quantizer | met |
| startup_reset_diff | at most 10 | 0.0035393 | mV | slow_cold mode=1 | schematic | met |
| model_dac_sndr_wide | at least 72 | 95.758 | dB | typ | model | met |
| flash8_tdec | at most 5 | 4.0421 | ns | slow_cold mode=0 | extracted | met |

<!-- end of rows -->

## Curves

The plots are drawn by `scripts/plot_datasheet.py` and `scripts/plot_sine.py`
from the run folders of the same sign-off, the clean-clone run of commit
93ff1f7.

![model SNDR against amplitude](datasheet_sndr.png)

Model SNDR against the amplitude of a tone near a seventh of the band, with
DAC mismatch and the noise bench's in-band noise: the median and range over
the 12 runs of each mode (four corners, three mismatch samples each). Every run
reaches 72 dB by -8 dBFS, and the peak lies at -2 or -1 dBFS.

![model spectrum](datasheet_spectrum.png)

Model output spectrum at the peak amplitude of the typical corner's first
mismatch sample, 16,384 cycles after 512 discarded, with a Hann window. The
dashed lines mark the band edges.

![common-mode loss against amplitude](datasheet_cm_loss.png)

SNDR lost to a 100 mV, 1 kHz common mode at the flash inputs, against the
tone's amplitude, on the model with the typical corner's first sample. The
locked row takes the loss at -6 dBFS. Each point is the mean of four pairs of
runs with and without the common mode, each pair on one noise seed, because a
single pair scatters by about half a dB. The tone is the model rows' one, near
a seventh of the band: 12.75 kHz in the wide mode and 3.19 kHz in the narrow
mode. At this tone the loss stays under 0.9 dB from -20 to -1 dBFS. The loss
rises with the tone's frequency, because the loop shapes the error of a flash
clipped by the common mode by (1 - z^-1)^2, which suppresses it less higher in
the band; for tones higher in the band it can exceed the specification's 1 dB
at -6 dBFS. A loop with the thresholds on their taps lost up to 2.5 dB at
-3 dBFS in the plan's numpy model; the model's thresholds sit 18 to 100 mV
above their taps, as the strobe's kick leaves them in operation, and this
curve has not been taken apart further.

![sine bench on transistors](sine_typ_wide.png)

The whole modulator on transistors at typical in the wide mode, with a -6 dBFS
sine of one period in 128 cycles: DOUT, the input aligned by the latency, and
the sinc2 filter of DOUT that the sine row compares with the same filter of the
input (0.1236 %FS rms in this run).

![supply current by block](datasheet_supply.png)

Supply current at typical from the supply bench, with the logic as the kit's
cells: 594.0 uA from VDDA and 83.3 uA from VDDD in the wide mode, 163.7 and
21.8 uA in the narrow mode. No bench splits VDDA by block. The clock
generator's share of VDDD is its own bench's figure with its loads (48.3 and
12.1 uA), and the rest of VDDD (logic, latches, DAC gates and reset drivers) is
the difference.

![flash8 layout](flash8_layout.png)

The drawn core: one flash's eight comparators with their SR latches, ladder
taps and decoupling, placed twice.

## Open items

The items in `signoff/pending` are not met or not built, and each is printed by
every sign-off. Those that bear on a user:

- The strobe kicks the flash input that all eight comparators share, so in
  operation the thresholds sit 18 to 100 mV above their taps. Every
  whole-circuit row is met with it, and the model takes it into its thresholds.
- The stretch goals, 80 dB peak SNDR in the narrow mode and 20 uVrms of in-band
  noise, are missed (see the table).
