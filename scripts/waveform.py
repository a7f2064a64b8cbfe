"""Reading ngspice wrdata tables and sampling the output code once a cycle."""

import numpy as np

FULL_SCALE = 0.4  # VREFP - VREFN, differential volts
MID_CODE = 4


class MeasureError(Exception):
    pass


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if not header or header[0] != "time" or len(header) != rows.shape[1]:
        raise MeasureError(f"{path}: header {header} does not match {rows.shape[1]} columns")
    columns = {name.lower(): rows[:, index] for index, name in enumerate(header)}
    missing = [name for name in ("time", *names) if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if rows.shape[0] < 2 or np.any(np.diff(columns["time"]) < 0) or not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: time is not increasing or values are not finite")
    return {name.lower(): columns[name.lower()] for name in ("time", *names)}


def sample(time, values, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError(f"instants {instants.min():.4g} to {instants.max():.4g} s lie outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(instants, time, values)


def codes(time, level, instants):
    """The integer code at each instant, from a level that reads the code in volts per step."""
    found = sample(time, level, instants)
    rounded = np.rint(found)
    if np.any(np.abs(found - rounded) > 0.1) or np.any(rounded < 0) or np.any(rounded > 2 * MID_CODE):
        raise MeasureError("the code is between levels or out of range at a sampling instant")
    return rounded.astype(int)


def code_to_fs(code):
    return (np.asarray(code, dtype=float) - MID_CODE) / MID_CODE


def rising_edges(time, level):
    """Times where a logic level rises through its middle, found by interpolation."""
    middle = (np.max(level) + np.min(level)) / 2
    if np.max(level) - np.min(level) < 0.1:
        raise MeasureError("the clock never switches")
    above = level > middle
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (middle - level[index]) * (time[index + 1] - time[index]) / (level[index + 1] - level[index])


def cycle_instants(time, clock, reset_n, skip, count, code=None):
    """The middle of each cycle from the first rising edge after reset, skip cycles on, count of them.

    With code, the output must read the mid code while reset is held, which shows that the logic runs.
    """
    edges = rising_edges(time, clock)
    released = rising_edges(time, reset_n)
    if released.size != 1:
        raise MeasureError(f"reset is released {released.size} times, not once")
    if code is not None and abs(sample(time, code, [released[0] - 1e-9])[0] - MID_CODE) > 0.1:
        raise MeasureError(f"the output does not read code {MID_CODE} during reset, so the logic is not running")
    edges = edges[edges > released[0]]
    if edges.size < skip + count + 1:
        raise MeasureError(f"the run has {edges.size} cycles after reset, and {skip + count + 1} are needed")
    periods = np.diff(edges[: skip + count + 1])
    period = float(np.median(periods))
    if np.any(np.abs(periods - period) > 0.01 * period):
        raise MeasureError("the clock period is not steady")
    return edges[skip : skip + count] + period / 2, period
