# inuflashmod

inuflashmod is a second-order switched-capacitor delta-sigma modulator for one
baseband channel of a low-IF receiver, on IHP SG13G2 (`sg13_lv` devices). It
is specified for 72 dB peak SNDR in two speeds at an oversampling ratio of 64:
24 kHz with a 3.072 MHz clock (narrow mode) and 96 kHz with 12.288 MHz (wide
mode), from 1.08 to 1.32 V and -40 to 105 C. The SNDR and common-mode rows
are judged on a real-number model of the loop, whose blocks are characterised
on transistors at each sign-off corner.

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

The plot is the sine bench at typical in the wide mode from the clean-clone
sign-off of commit 93ff1f7 (0.1236 %FS), drawn by `scripts/plot_sine.py`.

## Results

The clean-clone run of `bash .ci/run` at commit 93ff1f7, with an empty HOME,
ended SIGNOFF PASS for both configurations: all 56 rows of the whole design and
its three planted faults, and the drawn core's decision-time row in both
modes, its DRC, LVS and layout fault. Its wall time was 3,151 s on this 8-core machine. The datasheet
(doc/datasheet.md) gives every row with its worst figure, corner and what it
was simulated on, written from that run's tables, with the main curves. The
two stretch goals were missed in the same run: 77.17 dB of model SNDR in the
narrow mode against 80 (slow_hot), and 22.9 uVrms of in-band noise against 20
(slow_hot, an estimate from `.noise`).

Rows (1) to (3) run on the drawn core. The whole-circuit runs take its
extraction with each transistor's fingers written as one device, which draws
the same supply charge as Magic's netlist to 0.03% at the schematic's cost
(doc/notes/flash8-merged_extraction.md). The comparator bench cuts the drawn
core's shared input into one input a comparator, so its eight searches still
run side by side; through the same bench the schematic flash8 gives the
schematic comparators' figures to the last digit (runs s28/comp_fh_sch and
s27/comp). The comparator offset figures are sigmas of 30 samples, and
the drawn core draws its mismatch on another device order than the schematic,
so they are another estimate, not a change of the design (3.695 mV at the
lowest tap on the schematic at fast_hot in the last sign-off of the schematic,
commit 14058a9). The blocks were also run once at the crossings of the
specification's ranges that no locked corner covers
(doc/notes/core-crossed_corners.md). Every row was met there, except the clock
generator's supply rows, which hold at typical alone.

## Drawn core

`layout/flash8.tcl` draws flash8 in Magic from the kit's device generators and
standard cells, and `make layout` writes build/layout/flash8.gds.
`signoff/flash8.toml` signs it off on its own.

![flash8 layout](doc/flash8_layout.png)

| item | figure |
|---|---|
| area | 13,849 um2 |
| DRC, LVS | clean, match |
| slowest decision, extracted (flash8_tdec) | 4.042 ns at slow_cold, limit 5 ns |
| threshold above its tap, extracted, one input for all eight behind 200 ohm and 0.5 pF | 0.1 to 24.3 mV over the corners, largest at the top tap |
| tap error of the drawn ladder | below 0.001 mV |
| layout fault (an open tap) | caught by LVS |

The thresholds sit above their taps because the strobe kicks the input that
all eight comparators share (doc/notes/flash8-input_kick.md).

## Use

On a fresh machine of this kind (the EDA tools and the PDK come with the
image), from the project's root. Both commands make their own Python
environment in build/venv.

```
bash .ci/run                       # install, build, test, sign off (the CI job)
make test                          # the project's own tests
make all sine-plot                 # the whole circuit at typical, with a plot of code against input
make flow                          # the logic through the OpenROAD flow, into build/flow
make datasheet RUN="..."           # the datasheet's table and plots from the sign-off in build/signoff, named RUN
```

`signoff` is a tool that the project needs (`signoff help`). It judges the
project's benches against the locked limits in
`signoff/inuflashmod.limits.toml` and `signoff/flash8.limits.toml`, and its
last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list.

## Model

`model/` holds the loop in real-number SystemVerilog around the unchanged
`rtl/dcmr.sv`: two delaying integrators built from their units' charge, two
single-ended flashes with their thresholds in operation, and the bench's clock,
reset, input, common mode and input noise. `make model` builds it with
Verilator. Its parameters come from short simulations of the blocks at the
sign-off corner and mismatch seed (`scripts/characterise.py`):

| parameter | from |
|---|---|
| every DAC unit and feedback capacitor, both sides | one AC point of the kit's cap_cmim at the run's seed, with the sizes read from cells/integrator.spice |
| OTA gain, settling time constant, slew rate, swing | each integrator held in phase 2: one AC sweep and one large-step transient |
| the 16 thresholds | one transient of the extracted quantizer, strobed at the mode's period, with each flash input driven through int2's phase-1 output impedance, searched by successive approximation to a 4 mV bracket; the model bench searches the narrow mode's and takes them for both modes |
| the DAC reference at the pins | the ladder taps at the operating point, below 0.4 V by the ladder current in the bench's 10 ohm |
| input noise | the noise bench's in-band estimate, added as seeded white noise of the same in-band power |

The model bench (`scripts/model_bench.py`) runs tones of -20 to -1 dBFS near a
seventh of the band and the -6 dBFS tone with a 100 mV, 1 kHz common mode, and
prints peak SNDR, the common-mode loss and the share of cycles in which a flash
input leaves its range. The DC bench's post script runs the nominal, noiseless
model from the transistors' reset state over the same cycles for the agreement
rows. The model's thresholds sit 18 to 100 mV above their taps at typical,
rising towards the top tap, because the strobe kicks the input that eight
comparators share and int2 restores it over about 13 ns
(doc/notes/model-threshold_source.md). The cost of each part is in
doc/notes/model-cost.md.

## Logic

`benches/logic_bench.sv` runs the ideal real-number loop around
`rtl/dcmr.sv` in Icarus for 6,784 cycles: 13 DC levels, a -1 dBFS sine, a
-3 dBFS sine with a 100 mV common mode and a second reset asserted in phase 2,
with a wrong bit held in one or both flashes in about one cycle in eight. It
checks every cycle against its own count: each flash's ones count, the
difference, the requantized code (y_d + s)/2, the running sum of the rounding
steps staying in {-1, 0, 1} and equal to acc, a non-zero LFSR, a dither bit
that toggles within 16 cycles of each reset release, a valid DAC thermometer
that moves only on falling CLK edges, and DOUT one rising edge after the held
code. It counts as failures the difference codes, bubbles, accumulator and
dither states it did not reach, and names each failed check with its time.
`benches/logic_reset.sv` starts with the clock, reset and flash inputs
unknown, asserts reset, and counts the output bits that are unknown at any
output change or edge after that. `scripts/logic_bench.py` compiles both from
the sources and prints logic.failures and logic.reset_unknown. The planted
logic fault registers the DAC code on the rising edge
(tests/faults/dcmr_dac_rising_edge.patch). A reset left out of acc alone is
seen by the logic bench but not by the reset test, because the requantizer's
branches read an unknown acc bit as false.

`flow/` takes `rtl/dcmr.sv` through the kit's OpenROAD flow scripts on
ihp-sg13g2 (`make flow`, or the flow bench in sign-off): synthesis, a
141 by 147 um die, the clock tree, placement, fill cells and detailed routing,
with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners. Its
timing script loads one corner at a time, extracts the routed wires with the
kit flow's one rules file, and reports setup at the slow corner and hold at
the fast one, with delays derated by 5% in the constraints. The constraints
are:

| port | constraint | reason |
|---|---|---|
| CLK | 81.38 ns | the wide mode; the narrow mode has four times every window |
| flash_p, flash_n | input delay 8.77 ns maximum, 0.1 ns minimum | clkgen's strobe delay at slow_cold (3.27 ns) plus 5 ns of decision and 0.5 ns of SR latch; the latches may move as early as 0.1 ns |
| dac_therm | at the port 1.77 ns after the falling edge | phase 2 opens 3.27 ns or more after the falling edge, less the DAC gate's 1.5 ns |
| dout | by the next falling edge | the benches read DOUT in mid-cycle |
| rst_n | 10 ns maximum, no hold check | released at no fixed phase of CLK |

## Layout of the project

| path | content |
|---|---|
| cells/*.sch | leaf cells in xschem: ota, comp_n, comp_p, flash8, dac_unit, clkgen, bias |
| cells/*.spice | integrator (int1, int2), quantizer and adc_core, hand-written SPICE |
| rtl/dcmr.sv | ones counts, difference, dithered requantizer, LFSR, DAC code, DOUT |
| model/*.sv | the real-number loop around rtl/dcmr.sv and its bench, built by Verilator |
| layout/ | the Magic script of flash8 and its KLayout helpers |
| flow/ | the OpenROAD flow configuration, constraints and timing script of the logic |
| benches/ | ngspice decks for signoff, with the d_cosim harness of the logic, and the logic's SystemVerilog benches |
| scripts/ | measurement code in Python, tested under tests/ |
| tests/ | tests of the scripts, their cases, and the planted faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet and its plots, design review table and design notes |

## Simulation cost

The whole circuit holds 877 transistors, each a PSP model through OSDI, and a
cycle needs about 800 Newton iterations. In the clean-clone run of 93ff1f7 a
whole-circuit cycle cost 6.56 s of CPU on average (310.3 CPU-min over 2,838
cycles), printed by `python3 -m scripts.sim_cost`:

| bench | corner | mode | s a cycle |
|---|---|---|---|
| sine | typ, slow_cold, slow_hot, fast_hot | wide | 7.13, 7.44, 6.77, 7.25 |
| sine | typ | narrow | 7.27 |
| dc | typ, slow_cold, slow_hot, fast_hot | wide | 5.73 to 7.31, 5.62 to 5.99, 5.54 to 5.83, 5.23 to 5.39 |
| dc | typ | narrow | 5.35 to 5.87 |
| idd, logic as transistors | typ | wide, narrow | 39.99, 41.81 |

The whole `.ci/run` took 401.2 CPU-min and 3,151 s (52.5 minutes) on this
8-core machine. The same work has cost 10.45 to 12.09 s a whole-circuit cycle
on slower days for the same Newton iterations a cycle, which would put the run
near 95 minutes, and it stays far above the 180 CPU-min that would let a 2-core
machine land it within CI's 120 minutes. The options, breakpoints, compiled
models and circuit subsets that were tried for the whole circuit are in
doc/notes/core-simulation_time.md, the block benches' cuts in
doc/notes/integrator-bench_cost.md and doc/notes/comp-bench_cost.md, and the
model's, the logic's and the flow's costs in doc/notes/model-cost.md; the gap
stays open as ci_budget in `signoff/pending`.
