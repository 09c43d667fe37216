# ============================================================================
# vco.py                    V-to-f harmonics from a cubic fit
# ============================================================================
import math

import numpy as np

from filca.corner import figures

WINDOW = [f"f_w{index}_mhz" for index in range(9)]


def harmonics(vin, f, center=0.8, amplitude=0.15):
    """HD2 and HD3 (dBc) of a sine of the given amplitude through a cubic fit of f(vin)."""
    vin = np.asarray(vin, dtype=float)
    f = np.asarray(f, dtype=float)
    if vin.shape != f.shape or vin.size < 4 or not np.all(np.isfinite(f)):
        raise ValueError("need four or more finite points of equal count")
    a0, a1, a2, a3 = np.polynomial.polynomial.polyfit(vin - center, f, 3)
    fundamental = a1 * amplitude + 0.75 * a3 * amplitude ** 3
    second = a2 * amplitude ** 2 / 2
    third = a3 * amplitude ** 3 / 4
    if fundamental == 0:
        raise ValueError("flat curve has no fundamental")

    def dbc(harmonic):
        return 20 * math.log10(max(abs(harmonic), 1e-300) / abs(fundamental))

    return dbc(second), dbc(third)


def window_points(text, center=0.8, amplitude=0.15):
    """Input voltages and window frequencies parsed from 'name = number' lines.

    Raises on a missing, repeated or unreadable value.
    """
    values = figures(text, WINDOW)
    for name, value in zip(WINDOW, values):
        if value <= 0:
            raise ValueError(f"{name} is not a frequency: {value}")
    step = 2 * amplitude / (len(WINDOW) - 1)
    vin = [center - amplitude + step * index for index in range(len(WINDOW))]
    return vin, values


def sndr_estimate(vin, f, center=0.8, amplitude=0.15, samples=16384, rate=1e6, band=10e3, steps=16, tone=2e3):
    """In-band SNDR (dB) of a sine through the cubic fit of f(vin) (MHz), noise-free.

    The ring phase is integrated exactly, quantised to 1/steps of a period at
    each sample, and differenced. The tone is moved to the nearest odd bin so
    that the record is coherent and needs no window.
    """
    a0, a1, a2, a3 = np.polynomial.polynomial.polyfit(np.asarray(vin, float) - center, np.asarray(f, float) * 1e6, 3)
    cycles = 2 * round(tone * samples / rate / 2 - 0.5) + 1
    omega = 2 * np.pi * cycles * rate / samples
    t = np.arange(samples + 1) / rate
    amp = amplitude
    phase = (
        a0 * t
        + a1 * amp * (1 - np.cos(omega * t)) / omega
        + a2 * amp ** 2 * (t / 2 - np.sin(2 * omega * t) / (4 * omega))
        + a3 * amp ** 3 * (3 * (1 - np.cos(omega * t)) / (4 * omega) - (1 - np.cos(3 * omega * t)) / (12 * omega))
    )
    codes = np.diff(np.floor(steps * phase))
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    edge = int(band * samples / rate)
    signal = power[cycles]
    rest = power[1:edge + 1].sum() - signal
    return 10 * math.log10(signal / rest)
