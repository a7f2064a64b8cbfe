"""Tracking error of the sine bench: sinc2-16 filtered code against the same filter of the input."""

import os
import sys

import numpy as np

from scripts.waveform import FULL_SCALE, MeasureError, code_to_fs, codes, cycle_instants, read_table, sample

# DOUT read in the middle of a cycle holds the decision of the cycle before,
# which answers the input that int1 sampled at the end of phase 1 three cycles
# earlier: two cycles of STF, the DOUT register, and the half cycle from the
# rising edge to the sampling edge.
LATENCY_CYCLES = 3
DISCARD = 32
COUNT = 128
SINC_LENGTH = 16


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


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "sine.txt")
    try:
        figure = track_error_pct(read_table(path, ["clk", "rst_n", "code", "vin"]))
    except MeasureError as error:
        print(f"Error: sine post: {error}")
        return 1
    print(f"track_err_pct = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
