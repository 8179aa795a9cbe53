"""Frame spectrum: tone power, in-band noise and the ratio of the two."""

import numpy as np
from scipy.signal import windows

from model.measure import MeasureError

# four-term Blackman-Harris: sidelobes below -92 dB, main lobe of four bins each side
LOBE_BINS = 4


def power_spectrum(signal, rate):
    """One-sided power spectrum with bins that sum to the signal's mean-square value.

    The window-weighted mean is removed, so the bins next to zero hold no leakage from the mean.
    """
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1 or signal.size < 64:
        raise MeasureError("a spectrum needs a record of 64 or more samples")
    if not np.all(np.isfinite(signal)):
        raise MeasureError("the record holds a value that is not a number")
    taper = windows.blackmanharris(signal.size, sym=False)
    mean = np.sum(signal * taper) / np.sum(taper)
    transform = np.fft.rfft((signal - mean) * taper)
    power = np.abs(transform) ** 2 / (np.sum(taper ** 2) * signal.size)
    power[1:] *= 2
    if signal.size % 2 == 0:
        power[-1] /= 2
    return np.fft.rfftfreq(signal.size, 1 / rate), power


def coherent_tone(tone, frames, rate):
    """The bin frequency nearest to the tone, so that the record holds whole cycles."""
    return round(tone * frames / rate) * rate / frames


def band_bins(frequency, tone, band):
    """Bins of the tone's main lobe, and every other bin from band[0] to band[1] above zero."""
    if not band[0] < tone < band[1]:
        raise MeasureError("the tone must lie inside the band")
    step = frequency[1] - frequency[0]
    centre = int(round(tone / step))
    lobe = slice(centre - LOBE_BINS, centre + LOBE_BINS + 1)
    inside = (frequency >= max(band[0], step)) & (frequency <= band[1])
    inside[lobe] = False
    return lobe, inside


def tone_and_noise(frequency, power, tone, band):
    """Power of the tone's main lobe, and of every other bin in the band."""
    lobe, inside = band_bins(frequency, tone, band)
    return float(power[lobe].sum()), float(power[inside].sum())


def sqnr_db(signal, rate, tone, band):
    """Ratio of the tone to everything else in the band, in dB."""
    frequency, power = power_spectrum(signal, rate)
    signal_power, noise_power = tone_and_noise(frequency, power, tone, band)
    if noise_power <= 0:
        raise MeasureError("no noise in the band, the record is too short or not quantized")
    return 10 * np.log10(signal_power / noise_power)
