import numpy as np
import pytest

from scripts.spectrum import SpectrumError, sndr_db

LENGTH = 4096
BAND = LENGTH // 128
TONE = 5


def tone(amplitude, bin_=TONE, length=LENGTH):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(length) / length + 0.3)


def test_white_noise_in_band():
    # A sine of power A^2/2 against white noise of variance s^2 spread over LENGTH/2 bins,
    # of which bins 3 to BAND count, less the tone's five.
    length = 65536
    band = length // 128
    noise = np.random.default_rng(3).normal(0, 1e-3, length)
    inband = 1e-6 * (band - 2 - 5) / (length / 2)
    expected = 10 * np.log10(0.5 / inband)
    assert sndr_db(tone(1.0, 101, length) + noise, 101, band) == pytest.approx(expected, abs=0.6)


def test_halving_the_noise_adds_six_db():
    noise = np.random.default_rng(4).normal(0, 1e-3, LENGTH)
    assert sndr_db(tone(1.0) + noise / 2, TONE, BAND) - sndr_db(tone(1.0) + noise, TONE, BAND) == pytest.approx(6.02, abs=0.01)


def test_harmonic_in_band_counts_and_beyond_band_does_not():
    clean = tone(1.0) + np.random.default_rng(5).normal(0, 1e-5, LENGTH)
    third = sndr_db(clean + tone(1e-3, 3 * TONE), TONE, BAND)
    assert third == pytest.approx(10 * np.log10(1 / 1e-6), abs=0.3)
    assert sndr_db(clean + tone(1e-3, 9 * TONE), TONE, BAND) > third + 20


def test_wrong_tone_bin_reads_low():
    record = tone(1.0) + np.random.default_rng(6).normal(0, 1e-4, LENGTH)
    assert sndr_db(record, TONE + 4, BAND) < 0


@pytest.mark.parametrize("record, tone_bin", [(np.zeros(1000), TONE), (np.full(LENGTH, np.nan), TONE),
                                              (tone(1.0), BAND + 5), (np.zeros(LENGTH), TONE)])
def test_unusable_records_fail(record, tone_bin):
    with pytest.raises(SpectrumError):
        sndr_db(record, tone_bin, BAND)
