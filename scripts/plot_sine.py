"""Plot of the sine bench: output code and input against time, both in units of FS."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from scripts.sine_post import COUNT, DISCARD, LATENCY_CYCLES, SINC_LENGTH, sinc2  # noqa: E402
from scripts.waveform import FULL_SCALE, code_to_fs, codes, cycle_instants, read_table, sample  # noqa: E402


def main():
    source, target = sys.argv[1:3]
    table = read_table(source, ["clk", "rst_n", "code", "vin"])
    instants, period = cycle_instants(table["time"], table["clk"], table["rst_n"], DISCARD, COUNT)
    output = code_to_fs(codes(table["time"], table["code"], instants))
    reference = sample(table["time"], table["vin"], instants - LATENCY_CYCLES * period) / FULL_SCALE
    cycle = np.arange(DISCARD, DISCARD + COUNT)
    centre = cycle[SINC_LENGTH - 1 : COUNT - SINC_LENGTH + 1]

    figure, axis = plt.subplots(figsize=(7, 3.5), dpi=100)
    axis.step(cycle, output, where="mid", lw=0.8, color="0.6", label="DOUT")
    axis.plot(cycle, reference, lw=1.2, label="input, aligned by the latency")
    axis.plot(centre, sinc2(output), lw=1.2, label="sinc2-16 of DOUT")
    axis.set_xlabel("cycle after reset")
    axis.set_ylabel("FS")
    axis.set_ylim(-1.05, 1.05)
    axis.grid(alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
