"""Tone level, SNDR and SFDR"""

import numpy as np

from lasso_notch import BAND_HZ, FULL_SCALE_STEPS, NOTCH_HZ, SAMPLE_RATE_HZ

# Hann main lobe half width in bins
LOBE_BINS = 2


class SpectrumError(ValueError):
    """A record that cannot give the asked figure."""


def _check_record(levels, tone_hz, sample_rate_hz):
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 16:
        raise SpectrumError("record needs at least 16 samples")
    if not np.all(np.isfinite(levels)):
        raise SpectrumError("record holds a value that is not finite")
    if not 0 < tone_hz < sample_rate_hz / 2:
        raise SpectrumError(f"tone at {tone_hz} Hz is not between 0 and fs/2")
    return levels


def is_coherent(count, tone_hz, sample_rate_hz=SAMPLE_RATE_HZ):
    """True when the tone completes a whole number of cycles in the record."""
    cycles = tone_hz * count / sample_rate_hz
    return abs(cycles - round(cycles)) < 1e-9 * max(1.0, cycles)


def tone_amplitude(levels, tone_hz, sample_rate_hz=SAMPLE_RATE_HZ):
    """Return the amplitude of the sinusoid at tone_hz, in the units of levels.

    A coherent tone is read from its one bin of a rectangular DFT. Any other
    tone is read from a Hann-windowed DFT, with the power of the bins within
    two bins of the tone summed and scaled by the window's energy.
    """
    levels = _check_record(levels, tone_hz, sample_rate_hz)
    count = len(levels)
    levels = levels - levels.mean()

    # Read coherent tone from one bin
    if is_coherent(count, tone_hz, sample_rate_hz):
        bin_index = round(tone_hz * count / sample_rate_hz)
        if bin_index == 0 or 2 * bin_index == count:
            raise SpectrumError("coherent tone falls on DC or fs/2")
        spectrum = np.fft.rfft(levels)
        return 2 * abs(spectrum[bin_index]) / count

    # Sum Hann main lobe
    window = np.hanning(count)
    spectrum = np.fft.rfft(levels * window)
    position = tone_hz * count / sample_rate_hz
    bins = np.arange(len(spectrum))
    lobe = np.abs(bins - position) <= LOBE_BINS + 0.5
    power = np.sum(np.abs(spectrum[lobe]) ** 2)
    return np.sqrt(4 * power / (count * np.sum(window**2)))


def tone_dbfs(levels, tone_hz, sample_rate_hz=SAMPLE_RATE_HZ, full_scale=FULL_SCALE_STEPS):
    """Return the tone level in dBFS, where full scale is a sine of amplitude full_scale."""
    amplitude = tone_amplitude(levels, tone_hz, sample_rate_hz)
    if amplitude <= 0:
        raise SpectrumError("no tone in the record")
    return 20 * np.log10(amplitude / full_scale)


def band_figures(levels, tone_hz, sample_rate_hz=SAMPLE_RATE_HZ, center_hz=NOTCH_HZ, band_hz=BAND_HZ):
    """Return (sndr_db, sfdr_db) of a coherent tone in the band around center_hz.

    The tone must complete a whole number of cycles in the record, because
    the Hann window leaks about -30 dB of an off-bin tone across the band.
    The record is Hann-windowed. Band bins lie within band_hz / 2 of
    center_hz. Signal bins are the tone's main lobe, the band bins within
    2.5 bins of the tone. SNDR is the signal power over the power of the
    other band bins, scaled up to the whole band width, so that the noise
    under the tone counts at the band's average. SFDR is the tone's largest
    bin over the largest band bin outside the main lobe, noise included.
    """
    levels = _check_record(levels, tone_hz, sample_rate_hz)
    count = len(levels)
    levels = levels - levels.mean()
    if abs(tone_hz - center_hz) > band_hz / 2:
        raise SpectrumError("tone lies outside the band")
    if not is_coherent(count, tone_hz, sample_rate_hz):
        raise SpectrumError(f"tone at {tone_hz} Hz does not sit on a bin of a {count}-point record")

    # Window and transform
    window = np.hanning(count)
    power = np.abs(np.fft.rfft(levels * window)) ** 2
    frequencies = np.arange(len(power)) * sample_rate_hz / count

    # Split band into signal and the rest
    band = np.abs(frequencies - center_hz) <= band_hz / 2
    position = tone_hz * count / sample_rate_hz
    signal = band & (np.abs(np.arange(len(power)) - position) <= LOBE_BINS + 0.5)
    rest = band & ~signal
    if np.count_nonzero(rest) < 4:
        raise SpectrumError("band holds fewer than 4 bins beside the tone; take a longer record")

    # Compare tone with noise and spurs
    noise = np.sum(power[rest]) * np.count_nonzero(band) / np.count_nonzero(rest)
    sndr = 10 * np.log10(np.sum(power[signal]) / noise)
    sfdr = 10 * np.log10(np.max(power[signal]) / np.max(power[rest]))
    return sndr, sfdr
