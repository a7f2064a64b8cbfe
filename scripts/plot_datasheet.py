"""The datasheet's curves, drawn from the run folders of one sign-off (its spec folder)."""

import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy.signal import windows  # noqa: E402

from scripts import loop_model  # noqa: E402
from scripts.model_bench import (  # noqa: E402
    AMPLITUDES_DBFS, BAND_BINS, CM_VOLTS, FS_HZ, MODES, NOISE_SEED, OSR, RECORD, SETTLE, sndr_run)

FIGURE = re.compile(r"^(\w+) = (\S+)$")
MEAS = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)")
COLOURS = {1: "tab:blue", 0: "tab:orange"}


class DatasheetError(Exception):
    pass


def figures(log):
    """Every "name = number" line that a command bench printed."""
    values = {}
    for line in Path(log).read_text().splitlines():
        found = FIGURE.match(line.strip())
        if found:
            try:
                values[found.group(1)] = float(found.group(2))
            except ValueError:
                raise DatasheetError(f"{log}: unreadable figure {line!r}") from None
    return values


def model_runs(spec):
    runs = sorted(path for path in (spec / "model").iterdir() if (path / "command.log").exists())
    if not runs:
        raise DatasheetError(f"no model run under {spec / 'model'}")
    return {run.name: figures(run / "command.log") for run in runs}


def typical_run(spec):
    runs = sorted((spec / "model").glob("typ*"))
    if not runs:
        raise DatasheetError(f"no model run at typ under {spec / 'model'}")
    return runs[0]


# SNDR AGAINST AMPLITUDE

def plot_sndr(spec, target):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    amplitudes = sorted(AMPLITUDES_DBFS)
    runs = model_runs(spec)
    for mode, name in MODES.items():
        curves = np.array([[run[f"sndr_{name}_{-a}dbfs_db"] for a in amplitudes] for run in runs.values()])
        axis.fill_between(amplitudes, curves.min(axis=0), curves.max(axis=0), color=COLOURS[mode], alpha=0.25, lw=0)
        axis.plot(amplitudes, np.median(curves, axis=0), color=COLOURS[mode], marker="o", ms=3,
                  label=f"{name} mode, median and range of {len(curves)} runs")
    axis.axhline(72, color="0.3", ls="--", lw=0.8, label="72 dB")
    axis.set_xlabel("input amplitude, dBFS")
    axis.set_ylabel("SNDR, dB")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


# SPECTRUM

def plot_spectrum(spec, target):
    run = typical_run(spec)
    values = figures(run / "command.log")
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    window = windows.hann(RECORD, sym=False)
    for mode, name in MODES.items():
        peak = int(values[f"peak_{name}_dbfs"])
        code, _ = loop_model.read_codes(run / f"codes_{mode}_{-peak}.txt", SETTLE + RECORD)
        fs_units = (code[SETTLE:] - 4) / 4.0
        spectrum = np.abs(np.fft.rfft((fs_units - fs_units.mean()) * window)) / (window.sum() / 2)
        frequency = np.arange(spectrum.size) * FS_HZ[mode] / RECORD
        axis.semilogx(frequency[1:] / 1e3, 20 * np.log10(spectrum[1:] + 1e-12), lw=0.6, color=COLOURS[mode],
                      label=f"{name}, {peak} dBFS, SNDR {values[f'sndr_{name}_db']:.1f} dB")
        axis.axvline(BAND_BINS * FS_HZ[mode] / RECORD / 1e3, color=COLOURS[mode], ls="--", lw=0.8)
    axis.set_xlabel("frequency, kHz")
    axis.set_ylabel("dBFS, Hann window")
    axis.set_ylim(-160, 5)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


# COMMON-MODE LOSS AGAINST AMPLITUDE
# The model bench takes the loss at -6 dBFS alone, so the curve reruns the typical run's
# parameters with and without the 100 mV common mode at each amplitude. One pair of runs
# scatters by about half a dB with the dither and noise, so each point is the mean of
# CM_SEEDS pairs, each pair on one noise seed.
CM_SEEDS = 4

def common_mode_losses(spec, folder):
    run = typical_run(spec)
    values = figures(run / "command.log")
    folder.mkdir(parents=True, exist_ok=True)
    losses = {}
    for mode, name in MODES.items():
        noise = values[f"noise_{name}_uvrms"] * 1e-6 * math.sqrt(OSR)
        parameters = run / f"parameters_{mode}.txt"
        losses[mode] = [np.mean([sndr_run(folder, parameters, mode, a, noise, seed)[0]
                                 - sndr_run(folder, parameters, mode, a, noise, seed, cm=CM_VOLTS)[0]
                                 for seed in range(NOISE_SEED, NOISE_SEED + CM_SEEDS)])
                        for a in sorted(AMPLITUDES_DBFS)]
    return run.name, losses


def plot_common_mode(spec, target, folder):
    run, losses = common_mode_losses(spec, folder)
    amplitudes = sorted(AMPLITUDES_DBFS)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for mode, name in MODES.items():
        axis.plot(amplitudes, losses[mode], marker="o", ms=3, color=COLOURS[mode], label=f"{name} mode")
    axis.axhline(1, color="0.3", ls="--", lw=0.8, label="1 dB at -6 dBFS")
    axis.set_xlabel("input amplitude, dBFS")
    axis.set_ylabel("SNDR lost to 100 mV CM, dB")
    axis.set_title(f"model, {run}, mean of {CM_SEEDS} noise seeds", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    return losses


# SUPPLY CURRENT
# No bench splits VDDA by block. VDDD is split into clkgen, from the clkgen bench with its
# own loads, and the rest (logic, latches, DAC gates and reset drivers) as the difference.

def measured(folder, name):
    for log in sorted(folder.glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            found = MEAS.match(line.strip())
            if found and found.group(1) == name:
                return float(found.group(2))
    raise DatasheetError(f"no {name} in the logs of {folder}")


def run_folder(spec, bench, mode):
    found = sorted(path for path in (spec / bench).glob("typ*") if re.search(rf"_mode_{mode}(_|$)", path.name))
    if len(found) != 1:
        raise DatasheetError(f"{len(found)} {bench} runs at typ, mode={mode}, under {spec / bench}")
    return found[0]


def supply_currents(spec):
    currents = {}
    for mode in MODES:
        idd = run_folder(spec, "idd", mode)
        analog = -1e6 * measured(idd, "analog_a")
        digital = -1e6 * measured(idd, "digital_a")
        clock = measured(run_folder(spec, "clkgen", mode), "idd_ua")
        currents[mode] = {"VDDA: OTAs, bias, comparators": analog, "VDDD: clkgen": clock,
                          "VDDD: logic, latches, DAC gates": digital - clock}
    return currents


def plot_supply(spec, target):
    currents = supply_currents(spec)
    figure, axis = plt.subplots(figsize=(6, 3.0), dpi=100)
    names = list(next(iter(currents.values())))
    for row, mode in enumerate(MODES):
        left = 0.0
        for index, name in enumerate(names):
            axis.barh(row, currents[mode][name], left=left, color=f"C{index}", label=name if row == 0 else None)
            left += currents[mode][name]
        axis.text(left + 8, row, f"{left:.0f} uA", va="center", fontsize=8)
    axis.set_yticks(range(len(MODES)), [f"{name}\n(limit {1000 if mode else 350} uA)" for mode, name in MODES.items()])
    axis.set_xlabel("supply current at typical, uA")
    axis.set_xlim(0, 1000)
    axis.grid(axis="x", alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    return currents


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m scripts.plot_datasheet SPEC_FOLDER TARGET_FOLDER SCRATCH_FOLDER", file=sys.stderr)
        return 2
    spec, target, scratch = (Path(argument) for argument in arguments)
    try:
        plot_sndr(spec, target / "datasheet_sndr.png")
        plot_spectrum(spec, target / "datasheet_spectrum.png")
        losses = plot_common_mode(spec, target / "datasheet_cm_loss.png", scratch)
        currents = plot_supply(spec, target / "datasheet_supply.png")
    except (DatasheetError, loop_model.ModelError, KeyError, OSError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    for mode, name in MODES.items():
        print(f"cm loss {name}: " + ", ".join(f"{a} dBFS {loss:.2f} dB" for a, loss in zip(sorted(AMPLITUDES_DBFS), losses[mode])))
        print(f"supply {name}: " + ", ".join(f"{part} {value:.1f} uA" for part, value in currents[mode].items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
