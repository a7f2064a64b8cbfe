"""Signal to noise and distortion of an oversampled code record."""

import numpy as np
from scipy.signal import windows


class SpectrumError(Exception):
    pass


DC_BINS = 3      # the Hann window spreads DC over bins 0 to 2
TONE_SIDE = 2    # and a coherent tone over its bin and two either side


def sndr_db(values, tone_bin, band_bins):
    """Tone power over everything else from bin DC_BINS to band_bins, Hann window.

    The tone must sit in bin tone_bin of the record, whose length is a power of two."""
    values = np.asarray(values, dtype=float)
    length = values.size
    if length < 256 or length & (length - 1):
        raise SpectrumError(f"a record of {length} values; a power of two of at least 256 is needed")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("the record holds values that are not finite")
    if not DC_BINS + TONE_SIDE <= tone_bin <= band_bins - TONE_SIDE or band_bins > length // 2:
        raise SpectrumError(f"tone bin {tone_bin} and band of {band_bins} bins do not fit a record of {length}")
    power = np.abs(np.fft.rfft((values - values.mean()) * windows.hann(length, sym=False))) ** 2
    tone = power[tone_bin - TONE_SIDE : tone_bin + TONE_SIDE + 1].sum()
    rest = power[DC_BINS : band_bins + 1].sum() - tone
    if tone <= 0 or rest <= 0:
        raise SpectrumError("no tone or no noise in the band")
    return float(10 * np.log10(tone / rest))
