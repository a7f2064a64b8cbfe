"""Parameters, runs and records of the real-number model (model/*.sv, built by `make model`)."""

import subprocess
from pathlib import Path

import numpy as np

BINARY = Path("build/model/modulator_bench")
PERIOD_NS = {1: 1e9 / 12.288e6, 0: 1e9 / 3.072e6}
# clkgen opens phase 2 one gap after the falling edge and closes it at the rising edge,
# and its gaps are 1 to 2.5 ns; P1 and the strobe follow the rising edge by about 1.5 ns.
GAP_NS = 2.5
STROBE_NS = 1.5


class ModelError(Exception):
    pass


# PARAMETERS

def unit_gains(units_p, units_n, feedback_p, feedback_n):
    """C_k / Cf of each differential unit, the two sides' ratios averaged."""
    if len(units_p) != 8 or len(units_n) != 8:
        raise ModelError("an integrator needs eight units a side")
    return [(p / feedback_p + n / feedback_n) / 2 for p, n in zip(units_p, units_n)]


def parameters(caps, integrators, thresholds, mode):
    """Rows (name, index, value) of the model's parameter file for one mode.

    The DAC's reference is VREFP - VREFN at the pins, less than the bench's 0.4 V by the drop
    of the ladder current in the bench's source impedance, and read from the taps, which span
    7/8 of it. int1's swing is not measured: its output stage is int2's at the same current
    density, so int2's limit stands for both."""
    taps = thresholds["taps"]
    rows = [("period_ns", 0, PERIOD_NS[mode]), ("phase2_ns", 0, PERIOD_NS[mode] / 2 - GAP_NS), ("strobe_ns", 0, STROBE_NS),
            ("reference_v", 0, (taps[7] - taps[0]) * 8 / 7)]
    for stage in (1, 2):
        gains = unit_gains(caps[f"c{stage}p"], caps[f"c{stage}n"], caps[f"cf{stage}p"], caps[f"cf{stage}n"])
        rows += [(f"int{stage}_gain", k, gain) for k, gain in enumerate(gains)]
        rows += [(f"int{stage}_dc_gain", 0, integrators[f"a0_{stage}"]), (f"int{stage}_tau_ns", 0, integrators[f"tau{stage}_ns"]),
                 (f"int{stage}_slew_v_ns", 0, integrators[f"sr{stage}_v_ns"]), (f"int{stage}_swing_v", 0, integrators["swing2_v"])]
    for side in ("p", "n"):
        levels = thresholds[f"th{side}"]
        if len(levels) != 8 or list(levels) != sorted(levels):
            raise ModelError(f"the thresholds of flash {side} are not eight in rising order: {levels}")
        rows += [(f"threshold_{side}", k, level) for k, level in enumerate(levels)]
    for name, index, value in rows:
        if not np.isfinite(value) or value <= 0:
            raise ModelError(f"parameter {name} {index} is {value}")
    return rows


def write_parameters(path, rows):
    Path(path).write_text("".join(f"{name} {index} {value:.12g}\n" for name, index, value in rows))


# RUNS

def simulate(parameter_file, out, cycles, **stimulus):
    """One run of the model; stimulus holds dc, amplitude, frequency, cm, cm_frequency, noise, seed, table."""
    arguments = [str(BINARY.resolve()), f"+params={parameter_file}", f"+out={out}", f"+cycles={cycles}"]
    for name, value in stimulus.items():
        if name == "table":
            arguments += ["+table"] if value else []
        else:
            arguments.append(f"+{name}={value}")
    if not BINARY.exists():
        raise ModelError(f"{BINARY} is not built (make model)")
    done = subprocess.run(arguments, capture_output=True, text=True)
    if done.returncode or "fatal" in done.stdout.lower() or "error" in done.stdout.lower():
        raise ModelError(f"model run failed ({done.returncode}): {(done.stdout + done.stderr).strip()[-400:]}")
    if not Path(out).exists():
        raise ModelError(f"the model wrote no {out}")


def read_codes(path, cycles):
    """The code and x2 of each cycle after reset, from a run without +table."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    if header != ["code", "x2"] or rows.shape != (cycles, 2):
        raise ModelError(f"{path}: {rows.shape} values under {header}, not {cycles} rows of code and x2")
    code = rows[:, 0]
    if np.any(code != np.rint(code)) or code.min() < 0 or code.max() > 8:
        raise ModelError(f"{path}: codes outside 0 to 8")
    return code.astype(int), rows[:, 1]
