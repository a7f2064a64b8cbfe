# comp: offset and common-mode step at fast_hot

## Symptom

At fast_hot (ff, 1.32 V, 105 C) in the narrow mode, two locked offset rows failed with 30 mismatch samples against 4 mV. The PMOS-input comparator at the lowest tap gave 6.98 mV sigma (comp_offset_low) and the one at 0.475 V gave 4.39 mV (comp_offset_t1). The cm_step row gave 2 codes at vin = +-0.5, against a limit of 1.

## Cause

Both tails were 1 um by 0.13 um. At ff and 1.32 V such a tail passes a large current the moment the strobe turns it on, so the input pair charges its drains quickly and falls out of saturation before the latch has regenerated. In triode the pair's gain collapses, and the mismatch of the cross-coupled pairs, referred to the input, grows accordingly. The larger current also draws more channel charge from the taps and the input, which moves the thresholds of the outer comparators after a common-mode step.

We measured this on the comparators alone at fast_hot, with the input 5 mV from the tap and the previous decision opposite. The time from the strobe until the pair's |Vds| fell below its Vdsat was:

| comparator | old tail | new tail |
|---|---|---|
| comp_p at 0.475 V | 0.31 ns | 0.54 ns |
| comp_n at 0.525 V, input at the tap | 0.27 ns | 0.99 ns |

0.2 ns after the strobe the old comp_p tail carried 140 uA and the old comp_n tail 220 uA.

## Fix

| device | before | after |
|---|---|---|
| comp_p tail M0 | 1u / 0.13u | 2u / 0.5u |
| comp_p input pair M1, M2 | 8u / 0.5u, ng=2 | 16u / 0.35u, ng=4 |
| comp_n tail M0 | 1u / 0.13u | 1u / 1u |
| flash8 C2 to C5 | 12 x 12 um | 12 x 21.4 um |

- The longer tails hold the pairs in saturation for longer. The shorter and wider comp_p pair keeps its gm at the low overdrive of the lowest taps.
- A first attempt with a 1u by 0.4u comp_p tail and a 12u by 0.35u pair met the offsets (3.45 and 2.27 mV) and gave 0 codes on cm_step, but the extracted comparator at 0.475 V then took 5.33 ns to decide at slow_cold against 5 ns. The wider tail and pair bring the decision at slow_cold back to that of the old sizes (3.19 ns against 3.21 ns for the comparator alone) and still keep the pair saturated twice as long at fast_hot.
- The middle tap capacitors carry the area of a 16 x 16 um cap_cmim, about 0.38 pF. A 16 um wide capacitor does not fit the 14.4 um column, so they are drawn 12 um wide and 21.4 um tall. The layout now makes one capacitor cell for each size and extends the shorter capacitors' bottom plates to the VSSA rail.

## Results

Runs in runs/hc, narrow mode, on the schematic unless stated. In the sign-off run of the drawn core, DRC and LVS are clean.

| row | run | result | limit |
|---|---|---|---|
| comp_offset_low, fast_hot | comp_fh0 | 3.63 mV | 4 mV |
| comp_offset_t1, fast_hot | comp_fh0 | 2.44 mV | 4 mV |
| comp_offset_t2, fast_hot | comp_fh0 | 2.19 mV | 4 mV |
| comp_offset_high, fast_hot | comp_fh0 | 2.10 mV | 4 mV |
| comp_tdec_t1, comp_tdec_t2, fast_hot | comp_fh0 | 1.75 ns, 1.54 ns | 5 ns |
| cm_step, fast_hot, vin = -0.5, 0, +0.5 | q0 | 1, 0, 1 codes | 1 code |
| flash8_tdec, extracted, typ, both modes | signoff_flash8.log | 2.41 ns | 5 ns |
| flash8_tdec, extracted, slow_cold | flash8_sc0 | 4.02 ns, comparator at 0.475 V | 5 ns |

The runs of the first attempt are kept in first_fix (comp_fh0, comp_fh1, q0, q0_16x16 and the extracted run signoff_flash8). In that attempt the wide-mode run comp_fh1 gave the same sigmas as comp_fh0, since the offset search does not depend on the mode, so the wide mode was not run again for the final sizes.

With the lower tail currents the extracted core's systematic offsets at typical in the wide mode fell to between -0.5 and 24.3 mV over the eight taps, from the 12.8 to 59.4 mV of an earlier commit in flash8-input_kick.md.

The comparator bench kept a copy of the ladder's sizes, so its middle taps still had 12 x 12 um capacitors after this change. It now reads the resistors and tap capacitors from flash8's schematic netlist, and gave the same offsets and decision times as before at typical.
