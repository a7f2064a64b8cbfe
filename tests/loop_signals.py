"""Tables shaped as the transistor benches write them, from an ideal loop with the circuit's timing."""

import numpy as np

PERIOD = 1 / 12.288e6
POINTS = 40
RESET_CYCLES = 2


def ideal_loop(inputs):
    """Second-order loop with a1 = 1/2, a2 = 2 and a 9-level quantizer, inputs in units of FS."""
    x1 = x2 = 0.0
    decisions = []
    for value in inputs:
        decision = float(np.clip(np.rint(x2 * 4) / 4, -1, 1))
        decisions.append(decision)
        x1, x2 = x1 + 0.5 * (value - decision), x2 + 2 * (x1 - decision)
    return np.array(decisions)


def table(input_volts, cycles, slip=0):
    """input_volts(t) is the differential input. DOUT in cycle k holds the decision of cycle k - 1 - slip (slip >= -1)."""
    time = np.arange((RESET_CYCLES + cycles) * POINTS) * PERIOD / POINTS + 0.25 * PERIOD / POINTS
    start = RESET_CYCLES * PERIOD
    edges = start + np.arange(cycles) * PERIOD
    samples = np.array([input_volts(edge + PERIOD / 2) for edge in edges]) / 0.4
    decisions = ideal_loop(samples)
    held = np.concatenate([[0.0] * (1 + slip), decisions])[:cycles]
    cycle = np.floor((time - start) / PERIOD).astype(int)
    code = np.where(cycle >= 0, 4 + 4 * held[np.clip(cycle, 0, cycles - 1)], 4.0)
    clock = np.where(((time - start) / PERIOD) % 1 < 0.5, 1.2, 0.0)
    reset_n = np.where(time > start - PERIOD / 2, 1.2, 0.0)
    return {"time": time, "clk": clock, "rst_n": reset_n, "code": code, "vin": np.array([input_volts(t) for t in time])}


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, data, fmt="%.9e")
