# ============================================================================
# sndr.py                   In-band SNDR and harmonics of a code record
# ============================================================================
import math
from dataclasses import dataclass

import numpy as np

MIN_SAMPLES = 4096
LOBE = 4                    # half width of the window's main lobe, bins
HARMONICS = 9               # orders kept out of the noise fill


@dataclass
class Spectrum:
    sndr_db: float
    hd2_dbc: float
    hd3_dbc: float
    tone_hz: float
    signal: float            # power of the signal lobe, codes squared
    noise: float             # in-band noise and distortion, codes squared


def window(size):
    """Four-term Blackman-Harris window, sidelobes near -92 dB."""
    n = np.arange(size) * 2 * np.pi / size
    return 0.35875 - 0.48829 * np.cos(n) + 0.14128 * np.cos(2 * n) - 0.01168 * np.cos(3 * n)


def record(codes):
    """Codes as a float array, refusing a missing, short or garbled record."""
    if codes is None:
        raise ValueError("no code record")
    try:
        values = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("code record is not numeric") from None
    if values.ndim != 1:
        raise ValueError(f"code record has {values.ndim} dimensions, one expected")
    if values.size < MIN_SAMPLES:
        raise ValueError(f"code record holds {values.size} samples, {MIN_SAMPLES} needed")
    if not np.all(np.isfinite(values)):
        raise ValueError("code record holds a value that is not finite")
    if np.ptp(values) == 0:
        raise ValueError("code record is constant")
    return values


def folded_bin(harmonic, tone_bin, size):
    """Bin of a harmonic after aliasing into the first Nyquist zone."""
    index = (harmonic * tone_bin) % size
    return min(index, size - index)


def measure(codes, rate=1e6, band=10e3, tone=None):
    """SNDR (dB) in a band, DC excluded, every harmonic counted as distortion.

    The record is windowed, so the tone need not be coherent. The signal is
    the largest in-band lobe, or the lobe nearest tone (Hz) when it is given.
    Noise that falls under the signal lobe is replaced by the mean noise per
    bin, so a short record does not read optimistic.
    """
    values = record(codes)
    size = values.size
    weights = window(size)
    power = np.abs(np.fft.rfft((values - values.mean()) * weights)) ** 2

    # Band bins, DC lobe left out
    edge = int(math.floor(band * size / rate))
    if edge <= 3 * LOBE:
        raise ValueError("band holds too few bins for this record")
    in_band = np.zeros(power.size, dtype=bool)
    in_band[LOBE + 1:edge + 1] = True

    # Signal lobe
    if tone is None:
        candidates = np.nonzero(in_band)[0]
        peak = int(candidates[np.argmax(power[candidates])])
    else:
        peak = int(round(tone * size / rate))
        low, high = max(peak - LOBE, 0), peak + LOBE + 1
        peak = low + int(np.argmax(power[low:high]))
    if not in_band[peak]:
        raise ValueError(f"tone at bin {peak} lies outside the band")
    lobe = np.zeros(power.size, dtype=bool)
    lobe[max(peak - LOBE, 0):peak + LOBE + 1] = True
    signal = float(power[lobe].sum())

    # Noise and distortion
    # The bins under the signal lobe get the mean of the bins clear of every
    # harmonic, so the fill holds noise alone.
    rest = in_band & ~lobe
    clear = rest.copy()
    for order in range(2, HARMONICS + 1):
        centre = folded_bin(order, peak, size)
        clear[max(centre - LOBE, 0):centre + LOBE + 1] = False
    if not np.any(clear):
        raise ValueError("band holds no bin clear of the tone and its harmonics")
    covered = int(np.count_nonzero(in_band & lobe))
    noise = float(power[rest].sum()) + covered * float(power[clear].mean())
    if noise <= 0:
        raise ValueError("record has no in-band noise, so SNDR is not finite")

    # Harmonics, reported whether or not they fall in band
    def harmonic_dbc(order):
        centre = folded_bin(order, peak, size)
        low, high = max(centre - LOBE, 0), min(centre + LOBE + 1, power.size)
        return 10 * math.log10(max(float(power[low:high].sum()), 1e-300) / signal)

    return Spectrum(
        sndr_db=10 * math.log10(signal / noise),
        hd2_dbc=harmonic_dbc(2),
        hd3_dbc=harmonic_dbc(3),
        tone_hz=peak * rate / size,
        signal=signal,
        noise=noise,
    )


def coherent_tone(target, rate, samples):
    """Frequency nearest target with an odd, whole number of cycles in the record."""
    cycles = 2 * round(target * samples / rate / 2 - 0.5) + 1
    return cycles * rate / samples
