"""Model bench: characterise the blocks at signoff's corner and seed, then run the real-number model."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from scripts import loop_model
from scripts.characterise import CharacterisationError, dac_caps, model_parameters, noise_inband
from scripts.spectrum import SpectrumError, sndr_db

OSR = 64
RECORD = 16384
BAND_BINS = RECORD // (2 * OSR)
TONE_BIN = 17           # a seventh of the band is bin 18.3; an odd bin keeps the record coherent
SETTLE = 512            # cycles discarded after reset
AMPLITUDES_DBFS = (-20, -12, -8, -6, -4, -3, -2, -1)
CM_DBFS = -6
CM_VOLTS = 0.1
CM_HZ = 1e3
FS_HZ = {1: 12.288e6, 0: 3.072e6}
NOISE_SEED = 1001       # the model's input noise, offset by the mismatch sample
MODES = {1: "wide", 0: "narrow"}
# A flash input further than four and a half steps of 50 mV from VCM is beyond its range.
OVERLOAD_VOLTS = 0.225


# The thresholds are searched once, in the narrow mode, and serve both modes: a search costs
# about 100 s of CPU and the model bench runs 14 times in a sign-off. At typical the narrow
# mode's sat 8 to 16 mV above the wide mode's, whose int2 restores the kick faster.
THRESHOLD_MODE = 0


def characterise(header, netlist, folder):
    """Model parameters and in-band noise of each mode."""
    caps = dac_caps(header, netlist, folder)
    rows, thresholds = model_parameters(header, netlist, THRESHOLD_MODE, folder, caps)
    result = {THRESHOLD_MODE: (rows, noise_inband(header, netlist, THRESHOLD_MODE, folder / f"noise_{THRESHOLD_MODE}"))}
    for mode in MODES:
        if mode != THRESHOLD_MODE:
            rows, _ = model_parameters(header, netlist, mode, folder, caps, thresholds)
            result[mode] = (rows, noise_inband(header, netlist, mode, folder / f"noise_{mode}"))
    return result


def dac_parameters(header, netlist, folder):
    """The wide mode's parameter rows with the DAC units and feedback capacitors as the netlist
    draws them at the run's corner, and every other block ideal: thresholds on their taps, no
    leak, no settling error, no slewing."""
    caps = dac_caps(header, netlist, folder)
    ideal = {"a0_1": 1e9, "a0_2": 1e9, "tau1_ns": 1e-6, "tau2_ns": 1e-6, "sr1_v_ns": 1e6, "sr2_v_ns": 1e6, "swing2_v": 10.0}
    taps = [0.425 + 0.05 * k for k in range(8)]
    return {1: (loop_model.parameters(caps, ideal, {"thp": taps, "thn": taps, "taps": taps}, 1), 0.0)}


def sndr_run(folder, parameter_file, mode, amplitude_dbfs, noise_volts, seed, cm=0.0):
    """SNDR of one tone, and the share of cycles in which a flash input left its range."""
    out = folder / f"codes_{mode}_{-amplitude_dbfs}{'_cm' if cm else ''}.txt"
    cycles = SETTLE + RECORD
    frequency = TONE_BIN / RECORD * FS_HZ[mode]
    loop_model.simulate(parameter_file, out, cycles, amplitude=10 ** (amplitude_dbfs / 20), frequency=frequency,
                        cm=cm, cm_frequency=CM_HZ, noise=noise_volts, seed=seed)
    code, x2 = loop_model.read_codes(out, cycles)
    overloads = float(np.mean(np.abs(x2[SETTLE:]) / 2 + cm > OVERLOAD_VOLTS))
    return sndr_db(code[SETTLE:], TONE_BIN, BAND_BINS), overloads


def figures(folder, characterised, seed):
    values = {}
    for mode, (rows, noise) in characterised.items():
        name = MODES[mode]
        parameter_file = folder / f"parameters_{mode}.txt"
        loop_model.write_parameters(parameter_file, rows)
        # Noise a sample such that its in-band share is the noise bench's estimate.
        sample_volts = noise * math.sqrt(OSR)
        sweep = {amplitude: sndr_run(folder, parameter_file, mode, amplitude, sample_volts, seed) for amplitude in AMPLITUDES_DBFS}
        peak = max(sweep, key=lambda amplitude: sweep[amplitude][0])
        with_cm, cm_overloads = sndr_run(folder, parameter_file, mode, CM_DBFS, sample_volts, seed, cm=CM_VOLTS)
        for amplitude, (sndr, _) in sweep.items():
            values[f"sndr_{name}_{-amplitude}dbfs_db"] = sndr
        values[f"sndr_{name}_db"] = sweep[peak][0]
        values[f"peak_{name}_dbfs"] = peak
        values[f"cm_loss_{name}_db"] = sweep[CM_DBFS][0] - with_cm
        values[f"overload_{name}_pct"] = 100 * sweep[peak][1]
        values[f"overload_cm_{name}_pct"] = 100 * cm_overloads
        values[f"noise_{name}_uvrms"] = 1e6 * noise
    return values


def main(arguments):
    """The model at the run's corner and seed, or with "dac" the model with its DAC as drawn and
    every other block ideal, whose figures carry a dac_ prefix."""
    try:
        if arguments not in ([], ["dac"]):
            raise ValueError("usage: python3 -m scripts.model_bench [dac]")
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        seed = NOISE_SEED + int(os.environ.get("SIGNOFF_SEED") or 0)
        if arguments:
            values = {f"dac_{name}": value for name, value in figures(folder, dac_parameters(header, netlist, folder), seed).items()}
        else:
            values = figures(folder, characterise(header, netlist, folder), seed)
    except (CharacterisationError, loop_model.ModelError, SpectrumError, KeyError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
