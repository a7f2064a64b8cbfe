# inuflashmod

inuflashmod is a second-order switched-capacitor delta-sigma modulator for one
baseband channel of a low-IF receiver, on IHP SG13G2 (`sg13_lv` devices). It
is specified for 72 dB peak SNDR in two speeds at an oversampling ratio of 64:
24 kHz with a 3.072 MHz clock (narrow mode) and 96 kHz with 12.288 MHz (wide
mode), from 1.08 to 1.32 V and -40 to 105 C. The SNDR rows wait for the
real-number model.

The loop filter's outputs carry common-mode noise from the supply, substrate
and local oscillator, and the quantizer rejects it digitally. Each loop-filter
output is quantized single-ended by its own 9-level flash against one shared
rppd ladder. The logic subtracts the two codes into a 17-level difference, and
a first-order noise-shaped requantizer with LFSR dither reduces it to the nine
levels of an 8-unit cap_cmim DAC in plain thermometer order. The technique is
that of Fogleman and Galton, "A Digital Common-Mode Rejection Technique for
Differential Analog-to-Digital Conversion" (Section II.B for the flash pair and
requantizer, Section III.A for why the loop coefficients must stay whole).

```
            +-------+   x1   +-------+   x2p  +--------+ 8  +------+
 INP/INN -->| int1  |------->| int2  |--+---->| flash8 |--->|      |   DOUT[3:0]
            | a1=1/2|        | a2=2  |  | x2n +--------+    | dcmr |----------->
            +---^---+        +---^---+  +---->| flash8 |--->| (SV) |
                |                |            +--------+ 8  +--+---+
                |     8-unit DAC, thermometer T[7:0]           |
                +----------------+-----------------------------+
```

The logic's acc, LFSR and DOUT registers clock on the rising CLK edge, which
leads phase 1 and the strobe by at least 1 ns through clkgen. The DAC
thermometer is registered on the falling edge, just before phase 2, and held
until the next falling edge, so the rising edge that moves acc cannot change
the DAC code while phase 2 is still closing. DOUT is the held code, one cycle
later.

| pin | direction | function |
|---|---|---|
| VDDA, VSSA, VDDD, VSSD | supply | 1.08 to 1.32 V |
| CLK | in | 12.288 or 3.072 MHz, 50% duty |
| RST_N | in | low clears both integrators and the requantizer, and loads the LFSR seed |
| MODE | in | 1 wide, 0 narrow, static |
| INP, INN | in | differential input around VCM, full scale 0.4 V differential |
| VREFP, VREFN, VCM | in | 0.80, 0.40 and 0.60 V from the bench |
| IREF | in | 5 uA into the IP |
| DOUT[3:0] | out | code 0 to 8, v = (DOUT - 4)/4 FS |

![sine bench at typical](doc/sine_typ_wide.png)

The plot is the sine bench at typical in the wide mode (`signoff sim
signoff/inuflashmod.toml sine --corner typ --at mode=1`, with the decks'
earlier chgtol of 0.1 pC), drawn by `scripts/plot_sine.py`.

## Results

Each figure names the run that made it. "schematic" means the transistor
netlists from the xschem schematics and the hand-written SPICE above them, with
estimated wire loads; nothing is extracted yet.

The figures below come from `bash .ci/run` on a clean clone of commit 1c10699
(the sign-off run's spec/values.csv). Each is the worst over the corners, modes
and inputs that its row names, and every one is on the schematic. The
project's own rows for clkgen, bias and the DAC unit are in
`signoff/benches/support.toml`, and all of them were met in the same run.

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| sine_wide | <= 1 %FS | 0.1476 %FS | slow_hot mode=1 | schematic |
| sine_narrow | <= 1 %FS | 0.1152 %FS | typ mode=0 | schematic |
| dc_mean_wide | <= 1 %FS | 0.2604 %FS | typ mode=1 vin=-0.5 | schematic |
| dc_mean_narrow | <= 1 %FS | not measured | | see signoff/pending |
| agree_wide | <= 0.5 %FS | not measured | | see signoff/pending |
| agree_narrow | <= 0.5 %FS | not measured | | see signoff/pending |
| cm_step | <= 1 codes | not measured | | see signoff/pending |
| comp_offset_low | <= 4 mV | 6.978 mV | fast_hot mode=0, sigma of 30 samples | schematic |
| comp_offset_high | <= 4 mV | 3.44 mV | slow_hot mode=0, sigma of 30 samples | schematic |
| comp_tdec_low | <= 5 ns | 2.737 ns | slow_hot mode=0 | schematic |
| comp_tdec_high | <= 5 ns | 1.433 ns | slow_hot mode=1 | schematic |
| settle_int1_wide | <= 35 ns | 25.91 ns | slow_hot mode=1 | schematic |
| settle_int2_wide | <= 35 ns | 28.89 ns | slow_cold mode=1 | schematic |
| settle_int1_narrow | <= 140 ns | 76.84 ns | slow_hot mode=0 | schematic |
| settle_int2_narrow | <= 140 ns | 51.39 ns | slow_hot mode=0 | schematic |
| idd_wide | <= 1000 uA | not measured | | see signoff/pending |
| idd_narrow | <= 350 uA | not measured | | see signoff/pending |
| model_sndr_wide | >= 72 dB | not measured | | see signoff/pending |
| model_sndr_narrow | >= 72 dB | not measured | | see signoff/pending |
| model_cm_wide | <= 1 dB | not measured | | see signoff/pending |
| model_cm_narrow | <= 1 dB | not measured | | see signoff/pending |
| stretch_sndr_narrow | >= 80 dB | not measured | | see signoff/pending |
| stretch_noise (stretch) | <= 20 uVrms | 636.9 uVrms | fast_hot | schematic |
| stab_ota1 | >= 60 deg | 63.3 deg | fast_hot mode=1 temp=-40 | schematic |
| stab_ota2 | >= 60 deg | 70.96 deg | fast_hot mode=0 temp=-40 | schematic |
| stab_ota1_cm | >= 45 deg | 57.72 deg | slow_cold mode=1 temp=-40 | schematic |
| stab_ota2_cm | >= 45 deg | 66.57 deg | slow_cold mode=1 temp=-40 | schematic |
| logic_bench | <= 0 checks | not measured | | see signoff/pending |
| logic_reset | <= 0 bits | not measured | | see signoff/pending |
| flow_setup | >= 0 ns | not measured | | see signoff/pending |
| flow_hold | >= 0 ns | not measured | | see signoff/pending |
| flow_route | <= 0 violations | not measured | | see signoff/pending |
| comp_offset_t1 | <= 4 mV | 4.386 mV | fast_hot mode=0, sigma of 30 samples | schematic |
| comp_offset_t2 | <= 4 mV | 2.498 mV | slow_hot mode=0, sigma of 30 samples | schematic |
| comp_tdec_t1 | <= 5 ns | 3.136 ns | slow_cold mode=1 | schematic |
| comp_tdec_t2 | <= 5 ns | 1.361 ns | slow_hot mode=1 | schematic |

Eight runs of that sign-off stopped with "timestep too small" a few hundred
picoseconds after a clock edge (the narrow DC runs at typical, two quantizer
runs and both supply runs), so their rows have no figure yet
(doc/notes/core-convergence_stops.md). These rows, the rows that are not met,
and the parts of the specification that are not built yet are listed in
`signoff/pending`, which CI prints.

## Use

On a fresh machine of this kind (the EDA tools and the PDK come with the
image), from the project's root. `.ci/run` installs the Python packages into
build/venv; the two make targets want them on the path, from that folder or
from `pip install -r requirements.txt`.

```
bash .ci/run                       # install, build, test, sign off (the CI job)
make all sine-plot                 # the whole circuit at typical, with a plot of code against input
make test                          # the project's own tests
```

`signoff` is a tool that the project needs (`signoff help`). It judges the
project's benches against the locked limits in
`signoff/inuflashmod.limits.toml`, and its last line is the verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list.

## Layout of the project

| path | content |
|---|---|
| cells/*.sch | leaf cells in xschem: ota, comp_n, comp_p, flash8, dac_unit, clkgen, bias |
| cells/*.spice | integrator (int1, int2), quantizer and adc_core, hand-written SPICE |
| rtl/dcmr.sv | ones counts, difference, dithered requantizer, LFSR, DAC code, DOUT |
| benches/ | ngspice decks for signoff, with the d_cosim harness of the logic |
| scripts/ | measurement code in Python, tested under tests/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |

## Simulation cost

A whole-circuit cycle costs 55 s of CPU at reltol 1e-4, 13.9 s (wide) and
15.0 s (narrow) at reltol 1e-3 and chgtol 0.1 pC, and 7.3 s (wide, with ten runs sharing the eight cores) at the
tolerances that the decks now use, from 16-cycle runs at typical
(doc/notes/core-simulation_time.md). The
core holds 903 transistors. The locked rows need about 3000 cycles of the
whole circuit, so CI needs far more than the 240 CPU-min that the plan
allowed. The clean-clone run of `.ci/run` on this
8-core machine took 65 minutes of wall time, 3892 s of it in `signoff run`.
On a 2-core machine it would not finish within CI's 120 minutes.
