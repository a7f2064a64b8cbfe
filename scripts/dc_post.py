"""Mean code error of the DC bench, and the nominal model's agreement with the transistors."""

import os
import sys
from pathlib import Path

import numpy as np

from scripts import loop_model
from scripts.characterise import CharacterisationError, nominal_parameters
from scripts.waveform import FULL_SCALE, MeasureError, code_to_fs, codes, cycle_instants, read_table, rising_edges, sample

DISCARD = 32
COUNT = 96
CYCLES = 132            # as benches/dc.sp runs
# Phases 2 compared from reset release, with the model's DAC driven by the transistors' own
# codes. The flashes first decide on x2 near zero, where a threshold can sit within a
# millivolt of VCM: at slow_hot the transistors took code 3 in the second cycle at 0 FS and
# the model code 4, 49 mV apart on x1. Over four cycles the x2 of the two drifted apart by
# up to 4 mV on the same codes, as much as a2 off by 2% gives, so two are compared.
FIRST_CYCLES = 2
BEFORE_EDGE = 1e-9      # a transistor output is read this long before the rising edge that ends phase 2


def mean_error_pct(table):
    """|mean of COUNT codes after DISCARD - DC input| in % of FS."""
    instants, _ = cycle_instants(table["time"], table["clk"], table["rst_n"], DISCARD, COUNT, table["code"])
    output = code_to_fs(codes(table["time"], table["code"], instants))
    inside = (table["time"] >= instants[0]) & (table["time"] <= instants[-1])
    level = np.trapezoid(table["vin"][inside], table["time"][inside]) / (table["time"][inside][-1] - table["time"][inside][0])
    return 100 * abs(float(np.mean(output)) - level / FULL_SCALE), float(np.mean(output))


def phase2_ends(table, offset):
    """x1 and x2 at the end of each of the first FIRST_CYCLES phases 2 after reset release, read
    offset from the rising edge that ends each: before it on transistors, after it on the model,
    whose outputs step at the edge."""
    edges = rising_edges(table["time"], table["clk"])
    released = rising_edges(table["time"], table["rst_n"])
    if released.size != 1:
        raise MeasureError(f"reset is released {released.size} times, not once")
    edges = edges[edges > released[0]][:FIRST_CYCLES]
    if edges.size < FIRST_CYCLES:
        raise MeasureError(f"the run has {edges.size} cycles after reset, and {FIRST_CYCLES} are needed")
    return tuple(sample(table["time"], table[name], edges + offset) for name in ("x1", "x2"))


def dac_codes(table):
    """The DAC code of each of the first FIRST_CYCLES phases 2 after reset release. Each is held
    from a falling edge and reaches DOUT at the next rising edge, so it is read in the middle
    of the following cycle."""
    falling = rising_edges(table["time"], -table["clk"])
    released = rising_edges(table["time"], table["rst_n"])
    if released.size != 1:
        raise MeasureError(f"reset is released {released.size} times, not once")
    falling = falling[falling > released[0]][1 : FIRST_CYCLES + 1]
    if falling.size < FIRST_CYCLES:
        raise MeasureError(f"the run has {falling.size} cycles after reset, and {FIRST_CYCLES} are needed")
    return codes(table["time"], table["code"], falling)


def agreement(transistors, model, forced, period):
    """|model mean code - transistor mean code| in % of FS, and the largest differences of x1
    and of x2 in the first cycles in mV, the latter from a model run with the transistors' DAC
    codes (forced)."""
    _, transistor_mean = mean_error_pct(transistors)
    _, model_mean = mean_error_pct(model)
    x1_t, x2_t = phase2_ends(transistors, -BEFORE_EDGE)
    x1_m, x2_m = phase2_ends(forced, period / 4)
    # x2 is taken from its value after the first phase 2, which holds int2's offset at release.
    return {"agree_err_pct": 100 * abs(model_mean - transistor_mean), "model_mean_code_fs": model_mean,
            "first_x1_err_mv": 1e3 * float(np.max(np.abs(x1_m - x1_t))),
            "first_x2_err_mv": 1e3 * float(np.max(np.abs((x2_m - x2_m[0]) - (x2_t - x2_t[0]))))}


def reset_state(table):
    """x1 and x2 as reset leaves them, at the end of the phase 1 in which it is released."""
    edges = rising_edges(table["time"], -table["clk"])
    released = rising_edges(table["time"], table["rst_n"])
    if released.size != 1:
        raise MeasureError(f"reset is released {released.size} times, not once")
    falling = edges[edges > released[0]]
    if falling.size < 1:
        raise MeasureError("the clock does not fall after reset release")
    return tuple(float(sample(table["time"], table[name], [falling[0] - BEFORE_EDGE])[0]) for name in ("x1", "x2"))


def model_tables(folder, vin, mode, start, forced_codes):
    """The nominal, noiseless model at this corner from the transistors' reset state, as tables:
    on its own, and with its DAC driven by forced_codes for the first cycles."""
    parameter_file = nominal_parameters(folder, mode)
    codes_file = folder / "dac_codes.txt"
    codes_file.write_text("".join(f"{code}\n" for code in forced_codes))
    tables = []
    for name, extra in (("dc_model.txt", {}), ("dc_model_forced.txt", {"codes": codes_file})):
        loop_model.simulate(parameter_file, folder / name, CYCLES, dc=vin, table=True, x1_start=start[0], x2_start=start[1], **extra)
        tables.append(read_table(folder / name, ["clk", "rst_n", "code", "vin", "x1", "x2"]))
    return tables


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        transistors = read_table(folder / "dc.txt", ["clk", "rst_n", "code", "vin", "x1", "x2"])
        error, mean = mean_error_pct(transistors)
    except MeasureError as error:
        print(f"Error: dc post: {error}")
        return 1
    print(f"mean_err_pct = {error:.4f}")
    print(f"mean_code_fs = {mean:.5f}")

    try:
        mode = int(float(os.environ["SIGNOFF_MODE"]))
        vin = float(os.environ["SIGNOFF_VIN"])
        model, forced = model_tables(folder / "model", vin, mode, reset_state(transistors), dac_codes(transistors))
        values = agreement(transistors, model, forced, loop_model.PERIOD_NS[mode] * 1e-9)
    except (MeasureError, CharacterisationError, loop_model.ModelError, KeyError, OSError, ValueError) as error:
        print(f"Error: dc post, agreement: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
