import numpy as np
from scipy.signal.windows import blackmanharris

LOBE = 4  # half-width of the Blackman-Harris main lobe, bins


def power_spectrum(bits):
    """Blackman-Harris power spectrum of a bitstream, mean removed; one value a bin."""
    samples = np.asarray(bits, dtype=float)
    if samples.ndim != 1 or samples.size < 64:
        raise ValueError("the spectrum needs a one-dimensional record of at least 64 samples")
    window = blackmanharris(samples.size, sym=False)
    samples = samples - np.sum(samples * window) / np.sum(window)
    return np.abs(np.fft.rfft(samples * window)) ** 2


def lobe_power(spectrum, centre):
    return float(np.sum(spectrum[max(centre - LOBE, 0):centre + LOBE + 1]))


def thd_db(bits, signal_bin, harmonics=range(2, 10)):
    """Harmonics 2 to 9 against the fundamental, each summed over its main lobe."""
    spectrum = power_spectrum(bits)
    if signal_bin <= LOBE or max(harmonics) * signal_bin + LOBE >= spectrum.size:
        raise ValueError(f"signal bin {signal_bin} leaves a harmonic outside the spectrum")
    fundamental = lobe_power(spectrum, signal_bin)
    distortion = sum(lobe_power(spectrum, h * signal_bin) for h in harmonics)
    return 10 * np.log10(distortion / fundamental)


def snr_db(bits, signal_bin, fs, band=(10.0, 500.0), harmonics=range(2, 10)):
    """Fundamental against every other bin of the band, harmonic lobes left out."""
    spectrum = power_spectrum(bits)
    resolution = fs / len(bits)
    low, high = int(np.ceil(band[0] / resolution)), int(np.floor(band[1] / resolution))
    if low < 1 or high >= spectrum.size or signal_bin + LOBE > high:
        raise ValueError(f"band {band[0]:g} to {band[1]:g} Hz does not fit a record of {len(bits)} samples")
    included = np.zeros(spectrum.size, dtype=bool)
    included[low:high + 1] = True
    for h in [1, *harmonics]:
        included[max(h * signal_bin - LOBE, 0):h * signal_bin + LOBE + 1] = False
    noise = float(np.sum(spectrum[included]))
    # the left-out lobes are filled with the band's mean noise per bin
    noise *= (high - low + 1) / np.count_nonzero(included)
    return 10 * np.log10(lobe_power(spectrum, signal_bin) / noise)
