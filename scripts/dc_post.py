"""Mean code error of the DC bench."""

import os
import sys

import numpy as np

from scripts.waveform import FULL_SCALE, MeasureError, code_to_fs, codes, cycle_instants, read_table

DISCARD = 32
COUNT = 96


def mean_error_pct(table):
    """|mean of COUNT codes after DISCARD - DC input| in % of FS."""
    instants, _ = cycle_instants(table["time"], table["clk"], table["rst_n"], DISCARD, COUNT, table["code"])
    output = code_to_fs(codes(table["time"], table["code"], instants))
    inside = (table["time"] >= instants[0]) & (table["time"] <= instants[-1])
    level = np.trapezoid(table["vin"][inside], table["time"][inside]) / (table["time"][inside][-1] - table["time"][inside][0])
    return 100 * abs(float(np.mean(output)) - level / FULL_SCALE), float(np.mean(output))


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dc.txt")
    try:
        error, mean = mean_error_pct(read_table(path, ["clk", "rst_n", "code", "vin"]))
    except MeasureError as error:
        print(f"Error: dc post: {error}")
        return 1
    print(f"mean_err_pct = {error:.4f}")
    print(f"mean_code_fs = {mean:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
