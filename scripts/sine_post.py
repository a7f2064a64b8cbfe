"""Tracking error of the sine bench: sinc2-16 filtered code against the same filter of the input, and against the nominal model."""

import os
import sys
from pathlib import Path

import numpy as np

from scripts import loop_model
from scripts.characterise import CharacterisationError, nominal_parameters
from scripts.waveform import FULL_SCALE, MeasureError, code_to_fs, codes, cycle_instants, read_table, sample

# DOUT read in the middle of a cycle holds the decision of the cycle before,
# which answers the input that int1 sampled at the end of phase 1 three cycles
# earlier: two cycles of STF, the DOUT register, and the half cycle from the
# rising edge to the sampling edge.
LATENCY_CYCLES = 3
DISCARD = 32
COUNT = 128
SINC_LENGTH = 16
CYCLES = 164            # as benches/sine.sp runs
AMPLITUDE = 0.5         # -6 dBFS, in FS


def sinc2(values):
    box = np.ones(SINC_LENGTH) / SINC_LENGTH
    return np.convolve(np.convolve(values, box, "valid"), box, "valid")


def aligned(table, latency=LATENCY_CYCLES):
    """Output code and the input it answers, both in FS, one value a cycle over COUNT cycles after DISCARD."""
    instants, period = cycle_instants(table["time"], table["clk"], table["rst_n"], DISCARD, COUNT, table["code"])
    output = code_to_fs(codes(table["time"], table["code"], instants))
    reference = sample(table["time"], table["vin"], instants - latency * period) / FULL_SCALE
    return output, reference


def track_error_pct(table, latency=LATENCY_CYCLES):
    """rms of sinc2(code) - sinc2(input) in % of FS, over COUNT cycles after DISCARD."""
    output, reference = aligned(table, latency)
    error = sinc2(output) - sinc2(reference)
    return 100 * float(np.sqrt(np.mean(error**2)))


def model_difference_pct(transistors, model):
    """rms of sinc2(transistor code) - sinc2(model code) in % of FS, over the same cycles from reset release."""
    output, _ = aligned(transistors)
    modelled, _ = aligned(model)
    return 100 * float(np.sqrt(np.mean((sinc2(output) - sinc2(modelled)) ** 2)))


def model_table(folder, mode):
    """The nominal, noiseless model at this corner with the bench's tone, as a table."""
    out = folder / "sine_model.txt"
    frequency = 1e9 / (128 * loop_model.PERIOD_NS[mode])
    parameter_file = nominal_parameters(folder, mode)
    loop_model.simulate(parameter_file, out, CYCLES, amplitude=AMPLITUDE, frequency=frequency, table=True)
    return read_table(out, ["clk", "rst_n", "code", "vin"])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        transistors = read_table(folder / "sine.txt", ["clk", "rst_n", "code", "vin"])
        figure = track_error_pct(transistors)
    except MeasureError as error:
        print(f"Error: sine post: {error}")
        return 1
    print(f"track_err_pct = {figure:.4f}")

    try:
        model = model_table(folder / "model", int(float(os.environ["SIGNOFF_MODE"])))
        difference = model_difference_pct(transistors, model)
        model_error = track_error_pct(model)
    except (MeasureError, CharacterisationError, loop_model.ModelError, KeyError, OSError, ValueError) as error:
        print(f"Error: sine post, model: {error}")
        return 1
    print(f"model_diff_pct = {difference:.4f}")
    print(f"model_track_err_pct = {model_error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
