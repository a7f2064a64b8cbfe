"""Plot of the sine bench: output code and input against time, both in units of FS."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from scripts.sine_post import COUNT, DISCARD, SINC_LENGTH, aligned, sinc2  # noqa: E402
from scripts.waveform import read_table  # noqa: E402


def main():
    source, target = sys.argv[1:3]
    output, reference = aligned(read_table(source, ["clk", "rst_n", "code", "vin"]))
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
