"""In-band input-referred noise of the first integrator from the noise bench's spectra."""

import math
import os
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
LOWEST_HZ = 10.0
OTA_PATH = "xint1.xota."
SETUP_KEYS = ("fs_hz", "osr", "cs1_f", "cf1_f", "kelvin")
SPECTRA = ("phase1_q", "phase2_q", "phase2_x1")

# A spectrum must reach far above the clock, where the switches and the OTA have
# stopped adding noise, or the sampled terms come out short.
REACH_CLOCKS = 100


class NoiseError(Exception):
    pass


# READING

def read_setup(path):
    try:
        with open(path) as stream:
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise NoiseError(f"{path}: {error}") from None
    setup = {}
    for row in rows:
        try:
            setup[row[0]] = float(row[1])
        except (IndexError, ValueError):
            raise NoiseError(f"{path}: unreadable line {' '.join(row)}") from None
    missing = [key for key in SETUP_KEYS if key not in setup]
    if missing:
        raise NoiseError(f"{path}: no {', '.join(missing)}")
    if not all(math.isfinite(setup[key]) and setup[key] > 0 for key in SETUP_KEYS):
        raise NoiseError(f"{path}: every value must be positive")
    return setup


def read_raw(path):
    """Frequency and the output power density of each device, from an ngspice binary raw file of a noise spectrum."""
    try:
        with open(path, "rb") as stream:
            blob = stream.read()
    except OSError as error:
        raise NoiseError(f"{path}: {error}") from None
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise NoiseError(f"{path}: no binary data")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    for index, line in enumerate(header):
        if line.startswith("Variables:"):
            names = [row.split()[1] for row in header[index + 1 :] if len(row.split()) >= 2]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no variable or point count") from None
    if "Noise Spectral Density" not in fields.get("Plotname", "") or fields.get("Flags") != "real":
        raise NoiseError(f"{path}: not a real noise spectrum ({fields.get('Plotname')}, {fields.get('Flags')})")
    if len(names) != count or not names or names[0] != "frequency":
        raise NoiseError(f"{path}: {len(names)} variables listed, {count} declared")
    data = blob[marker + len(b"Binary:\n") :]
    if len(data) != 8 * count * points:
        raise NoiseError(f"{path}: {len(data)} bytes of data for {points} points of {count} variables")
    table = np.frombuffer(data, dtype="<f8").reshape(points, count)
    frequency = table[:, 0]
    if points < 2 or not np.all(np.isfinite(table)) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequencies not increasing or values not finite")
    if np.any(table[:, 1:] < 0):
        raise NoiseError(f"{path}: negative noise density")
    columns = {name: table[:, index] for index, name in enumerate(names)}
    if "onoise_spectrum" not in columns:
        raise NoiseError(f"{path}: no onoise_spectrum")
    devices = device_powers(columns)
    total = columns["onoise_spectrum"] ** 2
    if not devices or not np.allclose(sum(devices.values()), total, rtol=0.01, atol=1e-6 * total.max()):
        raise NoiseError(f"{path}: the devices' noise does not add up to the total")
    return frequency, devices


def device_powers(columns):
    """Power density of each device from its total vector; the vectors of its parts (NAME_flicker and so on) are left out."""
    names = {name[len("onoise_") :] for name in columns if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = {}
    for name in names:
        stem, _, _ = name.rpartition("_")
        if stem not in names:
            devices[name] = columns["onoise_" + name] ** 2
    return devices


# ARITHMETIC

def group(devices, inside):
    """Summed power density of the devices inside the OTA (inside true) or outside it."""
    chosen = [power for name, power in devices.items() if (OTA_PATH in name.lower()) == inside]
    if not chosen:
        raise NoiseError(f"no device {'inside' if inside else 'outside'} {OTA_PATH}")
    return np.sum(chosen, axis=0)


def band_power(frequency, power, low, high):
    """Integral of a power density from low to high, each step between points taken as a power law."""
    if not (frequency[0] * (1 - 1e-9) <= low < high <= frequency[-1] * (1 + 1e-9)):
        raise NoiseError(f"band {low:.4g} to {high:.4g} Hz lies outside the spectrum, {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    inner = frequency[(frequency > low) & (frequency < high)]
    edges = np.concatenate(([low], inner, [high]))
    values = np.exp(np.interp(np.log(edges), np.log(frequency), np.log(np.maximum(power, 1e-300))))
    f1, f2 = edges[:-1], edges[1:]
    p1, p2 = values[:-1], values[1:]
    ratio = f2 / f1
    slope = np.log(p2 / p1) / np.log(ratio)
    flat = np.abs(slope + 1) < 1e-6
    steps = np.where(flat, p1 * f1 * np.log(ratio), p1 * f1 / np.where(flat, 1, slope + 1) * (ratio ** (slope + 1) - 1))
    return float(np.sum(steps))


def density_at(frequency, power, at):
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.maximum(power, 1e-300)))))


def inband_terms(setup, phase1_q, phase2_q, phase2_x1):
    """In-band input-referred noise terms in V^2, and checks, from the three spectra (frequency, devices)."""
    fs, osr = setup["fs_hz"], setup["osr"]
    edge = fs / (2 * osr)
    for frequency, _ in (phase1_q, phase2_q, phase2_x1):
        if frequency[0] > LOWEST_HZ * (1 + 1e-9) or frequency[-1] < REACH_CLOCKS * fs:
            raise NoiseError(f"spectrum from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not span {LOWEST_HZ:g} Hz to {REACH_CLOCKS} fs")

    # Voltages across the array are sampled at the end of each phase. Above the band
    # edge they fold flat into 0 to fs/2, below it they stay where they are.
    frequency, devices = phase1_q
    phase1 = sum(devices.values())
    ktc_phase1 = band_power(frequency, phase1, edge, frequency[-1]) / osr

    frequency, devices = phase2_q
    ota = group(devices, True)
    rest = group(devices, False)
    ota_sampled = band_power(frequency, ota, edge, frequency[-1]) / osr
    ota_flicker = band_power(frequency, ota, LOWEST_HZ, edge)
    ktc_phase2 = band_power(frequency, rest, edge, frequency[-1]) / osr
    ota_1khz = density_at(frequency, ota, 1e3)

    # A current into the summing node integrates on Cf through a static phase 2, so
    # x1 = i/(j w Cf). The loop takes i/fs of charge a cycle, i/(fs Cs1) at the input.
    frequency_x1, devices_x1 = phase2_x1
    weight = (2 * np.pi * frequency_x1 * setup["cf1_f"] / (fs * setup["cs1_f"])) ** 2
    other = band_power(frequency_x1, group(devices_x1, False) * weight, LOWEST_HZ, edge)
    # Checked at 10 kHz, where leakage at the summing node no longer adds to x1.
    beta = math.sqrt(density_at(frequency, ota, 1e4) / density_at(frequency_x1, group(devices_x1, True), 1e4))

    ktc = 2 * BOLTZMANN * setup["kelvin"] / setup["cs1_f"]
    terms = {
        "ktc_phase1": ktc_phase1,
        "ktc_phase2": ktc_phase2,
        "ota_sampled": ota_sampled,
        "ota_flicker": ota_flicker,
        "other": other,
    }
    checks = {
        "ktc_ratio": math.sqrt(band_power(phase1_q[0], phase1, phase1_q[0][0], phase1_q[0][-1]) / ktc),
        "ota_1khz_nv": 1e9 * math.sqrt(ota_1khz),
        "beta_10khz": beta,
    }
    return terms, checks


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        setup = read_setup(os.path.join(folder, "noise_setup.txt"))
        spectra = [read_raw(os.path.join(folder, f"noise_{name}.raw")) for name in SPECTRA]
        terms, checks = inband_terms(setup, *spectra)
    except NoiseError as error:
        print(f"Error: noise post: {error}")
        return 1
    for name, power in terms.items():
        print(f"{name}_uvrms = {1e6 * math.sqrt(power):.4f}")
    for name, value in checks.items():
        print(f"{name} = {value:.4f}")
    print(f"inband_uvrms = {1e6 * math.sqrt(sum(terms.values())):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
