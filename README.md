# inuflashmod

inuflashmod is a second-order switched-capacitor delta-sigma modulator for one
baseband channel of a low-IF receiver, on IHP SG13G2 (`sg13_lv` devices). It
gives 72 dB peak SNDR in two speeds at an oversampling ratio of 64: 24 kHz with
a 3.072 MHz clock (narrow mode) and 96 kHz with 12.288 MHz (wide mode).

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

## Results

Each figure names the run that made it. "schematic" means the transistor
netlists from the xschem schematics and the hand-written SPICE above them, with
estimated wire loads; nothing is extracted yet.

RESULTS_TABLE

The rows that are not met, and the parts of the specification that are not
built yet, are listed in `signoff/pending`, which CI prints.

## Use

On a fresh machine of this kind (the EDA tools and the PDK come with the
image), from the project's root:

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
15.0 s (narrow) at reltol 1e-3 and chgtol 0.1 pC, and PER_CYCLE at the
tolerances that the decks now use, from 16-cycle runs at typical
(doc/notes/core-simulation_time.md). The
core holds 903 transistors. The locked rows need about 3000 cycles of the
whole circuit, so CI needs far more than the 240 CPU-min that the plan
allowed. CI_WALL_TIME
