import math

import numpy as np
import pytest

from scripts import noise_post
from scripts.noise_post import NoiseError

SETUP = {"fs_hz": 12.288e6, "osr": 64.0, "cs1_f": 2.4e-12, "cf1_f": 4.8e-12, "kelvin": 300.0}
EDGE = SETUP["fs_hz"] / (2 * SETUP["osr"])
FREQUENCY = np.logspace(1, 10, 181)
TOP = FREQUENCY[-1]
OTA_DEVICE = "n.xint1.xota.xm1.nsg13_lv_nmos"
SWITCH = "n.xint1.xp_sump.nsg13_lv_pmos"
QUIET = np.full(FREQUENCY.size, 1e-40)


def spectrum(devices=None):
    """A spectrum with the given devices' power densities, and the others quiet."""
    powers = {OTA_DEVICE: QUIET, SWITCH: QUIET}
    powers.update(devices or {})
    return FREQUENCY, powers


def terms(phase1=None, phase2_q=None, phase2_x1=None, setup=SETUP):
    return noise_post.inband_terms(setup, phase1 or spectrum(), phase2_q or spectrum(), phase2_x1 or spectrum())


def white(density):
    return np.full(FREQUENCY.size, density**2)


# REFERRAL RULES

def test_white_ota_noise_is_direct_below_the_edge_and_folded_above():
    density = 10e-9
    found, checks = terms(phase2_q=spectrum({OTA_DEVICE: white(density)}))
    assert found["ota_flicker"] == pytest.approx(density**2 * (EDGE - 10), rel=1e-6)
    assert found["ota_sampled"] == pytest.approx(density**2 * (TOP - EDGE) / 64, rel=1e-6)
    assert found["ktc_phase2"] < 1e-30
    assert checks["ota_1khz_nv"] == pytest.approx(10.0, rel=1e-6)


def test_flicker_with_known_corner():
    floor, corner = 8e-9, 100e3
    power = floor**2 * (1 + corner / FREQUENCY)
    found, _ = terms(phase2_q=spectrum({OTA_DEVICE: power}))
    expected = floor**2 * ((EDGE - 10) + corner * math.log(EDGE / 10))
    assert found["ota_flicker"] == pytest.approx(expected, rel=2e-3)


def test_plain_flicker_at_one_kilohertz():
    # 400 nV/rtHz at 1 kHz with a slope of exactly 1/f gives 38 uVrms over 10 Hz to 96 kHz.
    power = (400e-9) ** 2 * 1e3 / FREQUENCY
    found, checks = terms(phase2_q=spectrum({OTA_DEVICE: power}))
    assert 1e6 * math.sqrt(found["ota_flicker"]) == pytest.approx(38.3, abs=0.1)
    assert checks["ota_1khz_nv"] == pytest.approx(400, rel=1e-6)


def test_switch_noise_in_phase2_folds_and_is_not_ota():
    density = 3e-9
    found, _ = terms(phase2_q=spectrum({SWITCH: white(density)}))
    assert found["ktc_phase2"] == pytest.approx(density**2 * (TOP - EDGE) / 64, rel=1e-6)
    assert found["ota_flicker"] < 1e-30
    assert found["ota_sampled"] < 1e-30


def test_switch_leakage_shape_below_the_edge_is_not_counted_as_voltage():
    # 1/f^2 across the array from a leaking switch, as a static phase 2 shows it
    power = (1e-6) ** 2 * (10 / FREQUENCY) ** 2
    found, _ = terms(phase2_q=spectrum({SWITCH: power}))
    assert found["ota_flicker"] < 1e-30
    assert found["ktc_phase2"] < 1e-15


def test_phase1_kt_over_c():
    resistance = 1e3
    capacitance = SETUP["cs1_f"]
    pole = 1 / (2 * math.pi * resistance * capacitance)
    power = 2 * 4 * noise_post.BOLTZMANN * SETUP["kelvin"] * resistance / (1 + (FREQUENCY / pole) ** 2)
    found, checks = terms(phase1=spectrum({SWITCH: power}))
    ktc = 2 * noise_post.BOLTZMANN * SETUP["kelvin"] / capacitance
    assert checks["ktc_ratio"] == pytest.approx(1.0, abs=0.01)
    assert found["ktc_phase1"] == pytest.approx(ktc / 64, rel=0.01)


def test_current_into_summing_node():
    current = 1e-14
    x1 = current**2 / (2 * math.pi * FREQUENCY * SETUP["cf1_f"]) ** 2
    found, _ = terms(phase2_x1=spectrum({SWITCH: x1}))
    expected = current**2 * (EDGE - 10) / (SETUP["fs_hz"] * SETUP["cs1_f"]) ** 2
    assert found["other"] == pytest.approx(expected, rel=1e-6)


def test_current_term_follows_the_clock():
    current = 1e-14
    x1 = current**2 / (2 * math.pi * FREQUENCY * SETUP["cf1_f"]) ** 2
    narrow = dict(SETUP, fs_hz=SETUP["fs_hz"] / 4)
    wide, _ = terms(phase2_x1=spectrum({SWITCH: x1}))
    slow, _ = terms(phase2_x1=spectrum({SWITCH: x1}), setup=narrow)
    # a quarter of the band, sixteen times the charge a cycle
    assert slow["other"] / wide["other"] == pytest.approx(4.0, rel=1e-3)


def test_ota_at_x1_is_not_a_current():
    x1 = white(1e-6) * (10 / FREQUENCY) ** 2
    found, _ = terms(phase2_x1=spectrum({OTA_DEVICE: x1}))
    assert found["other"] < 1e-30


def test_feedback_factor_from_x1():
    density = 300e-9
    q = white(density)
    x1 = white(density / 0.6)
    _, checks = terms(phase2_q=spectrum({OTA_DEVICE: q}), phase2_x1=spectrum({OTA_DEVICE: x1}))
    assert checks["beta_10khz"] == pytest.approx(0.6, rel=1e-6)


def test_band_power_of_power_laws():
    assert noise_post.band_power(FREQUENCY, 1 / FREQUENCY, 10, 1e4) == pytest.approx(math.log(1e3), rel=1e-9)
    assert noise_post.band_power(FREQUENCY, FREQUENCY**-2, 10, 1e3) == pytest.approx(0.1 - 1e-3, rel=1e-9)
    assert noise_post.band_power(FREQUENCY, np.ones(FREQUENCY.size), 123.0, 4567.0) == pytest.approx(4444.0, rel=1e-9)


def test_band_outside_the_spectrum_fails():
    with pytest.raises(NoiseError):
        noise_post.band_power(FREQUENCY, np.ones(FREQUENCY.size), 1, 1e3)


def test_short_spectrum_fails():
    short = FREQUENCY[FREQUENCY <= 1e8]
    cut = (short, {OTA_DEVICE: np.ones(short.size), SWITCH: np.ones(short.size)})
    with pytest.raises(NoiseError):
        noise_post.inband_terms(SETUP, cut, spectrum(), spectrum())


def test_no_ota_device_fails():
    with pytest.raises(NoiseError):
        terms(phase2_q=(FREQUENCY, {SWITCH: QUIET}))


# FILES

def write_raw(path, frequency, columns, plotname="Noise Spectral Density Curves", flags="real", cut=0):
    names = ["frequency", *columns]
    lines = ["Title: test", "Date: today", f"Plotname: {plotname}", f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {frequency.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    table = np.column_stack([frequency, *columns.values()]).astype("<f8")
    data = table.tobytes()
    with open(path, "wb") as stream:
        stream.write(("\n".join(lines) + "\nBinary:\n").encode())
        stream.write(data[: len(data) - cut])


def noise_columns(devices, parts=True):
    """ngspice's vectors for each device: its total, its parts, and the summed spectrum."""
    columns = {"inoise_spectrum": np.zeros(FREQUENCY.size)}
    for name, power in devices.items():
        columns[f"onoise_{name}"] = np.sqrt(power)
        if parts:
            columns[f"onoise_{name}_idid"] = np.sqrt(power / 2)
            columns[f"onoise_{name}_flicker"] = np.sqrt(power / 2)
    columns["onoise_spectrum"] = np.sqrt(sum(devices.values()))
    return columns


def test_raw_round_trip(tmp_path):
    devices = {OTA_DEVICE: white(5e-9), SWITCH: white(2e-9)}
    write_raw(tmp_path / "a.raw", FREQUENCY, noise_columns(devices))
    frequency, found = noise_post.read_raw(tmp_path / "a.raw")
    assert set(found) == set(devices)
    assert np.allclose(found[OTA_DEVICE], devices[OTA_DEVICE])
    assert np.allclose(frequency, FREQUENCY)


def test_raw_device_missing_from_total_fails(tmp_path):
    columns = noise_columns({OTA_DEVICE: white(5e-9), SWITCH: white(2e-9)})
    del columns[f"onoise_{SWITCH}"]
    del columns[f"onoise_{SWITCH}_flicker"]
    write_raw(tmp_path / "a.raw", FREQUENCY, columns)
    with pytest.raises(NoiseError):
        noise_post.read_raw(tmp_path / "a.raw")


@pytest.mark.parametrize("change", [{"cut": 8}, {"plotname": "Integrated Noise"}, {"flags": "complex"}])
def test_garbled_raw_fails(tmp_path, change):
    write_raw(tmp_path / "a.raw", FREQUENCY, noise_columns({OTA_DEVICE: white(5e-9), SWITCH: white(2e-9)}), **change)
    with pytest.raises(NoiseError):
        noise_post.read_raw(tmp_path / "a.raw")


def test_text_file_is_not_a_raw(tmp_path):
    (tmp_path / "a.raw").write_text("phase2 = 1.0\n")
    with pytest.raises(NoiseError):
        noise_post.read_raw(tmp_path / "a.raw")


def test_setup_missing_key_fails(tmp_path):
    (tmp_path / "noise_setup.txt").write_text("fs_hz 1.2288E+07\nosr 64\ncs1_f 2.4E-12\nkelvin 300.15\n")
    with pytest.raises(NoiseError):
        noise_post.read_setup(tmp_path / "noise_setup.txt")


def write_run(folder, ota_density=10e-9):
    (folder / "noise_setup.txt").write_text("".join(f"{key} {value:.6E}\n" for key, value in SETUP.items()))
    devices = {OTA_DEVICE: white(ota_density), SWITCH: white(1e-9)}
    for name in noise_post.SPECTRA:
        write_raw(folder / f"noise_{name}.raw", FREQUENCY, noise_columns(devices))


def test_main_prints_the_total(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    parts = [float(printed[f"{name}_uvrms"]) for name in ("ktc_phase1", "ktc_phase2", "ota_sampled", "ota_flicker", "other")]
    assert float(printed["inband_uvrms"]) == pytest.approx(math.sqrt(sum(part**2 for part in parts)), rel=1e-4)
    assert float(printed["ota_flicker_uvrms"]) == pytest.approx(1e-2 * math.sqrt(EDGE - 10), rel=1e-4)


def test_main_fails_without_a_spectrum(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    (tmp_path / "noise_phase2_x1.raw").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_post.main() == 1
    assert "inband_uvrms" not in capsys.readouterr().out


def test_main_fails_in_an_empty_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_post.main() == 1
