# ============================================================================
# corner.py                 Model parameters measured from block runs
# ============================================================================
import math
import re

import numpy as np

from filca import ramp
from filca import tau as counter_tau
from filca.ramp import crossings

LINE = re.compile(r"^\s*([\w.]+)\s*=\s*(\S+)\s*$")
BITS = 8


def figures(text, names):
    """Values of 'name = number' lines, each printed exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{name} is not a number: {value}") from None
        if not math.isfinite(number):
            raise ValueError(f"{name} is not finite: {value}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"missing {', '.join(missing)}")
    return [found[name] for name in names]


def table(volts, frequencies):
    """V-to-f table checked for a rising input and a rising, positive frequency."""
    volts = np.asarray(volts, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if volts.shape != frequencies.shape or volts.size < 2:
        raise ValueError("the table needs two or more points of equal count")
    if np.any(np.diff(volts) <= 0):
        raise ValueError("table voltages must increase")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("table frequencies must be positive and rise with the input")
    return volts, frequencies


def delays_per_bit(bits, taus):
    """Mean counter delay (s) for each of the eight Gray bits.

    The bits that toggled must follow the Gray sequence from some count, so
    a counter that skipped or doubled an edge is refused. Every bit must
    have toggled at least once.
    """
    bits = np.asarray(bits, dtype=int)
    taus = np.asarray(taus, dtype=float)
    if bits.shape != taus.shape or bits.size == 0:
        raise ValueError("bits and delays must be equal, non-empty arrays")
    if np.any(bits < 0) or not np.all(np.isfinite(taus)):
        raise ValueError("an edge toggled no bit or two bits")
    starts = [c for c in range(256)
              if all(counter_tau.gray_bit(c + n + 1) == b for n, b in enumerate(bits))]
    if not starts:
        raise ValueError("the toggled bits do not follow the Gray sequence")
    result = []
    for bit in range(BITS):
        chosen = taus[bits == bit]
        if chosen.size == 0:
            raise ValueError(f"bit {bit} never toggled")
        result.append(float(chosen.mean()))
    return result


def sample_advance(time, differentials, ckb, threshold, first, period):
    """Ring phase advance (fine steps) between the sampling instants nearest first and first + period.

    Sampling instants are the falling edges of ckb. Each must lie within a
    tenth of a period of its target.
    """
    events = ramp.ring_phase(time, differentials)
    instants = crossings(time, ckb, threshold, -1)
    chosen = []
    for target in (first, first + period):
        if instants.size == 0:
            raise ValueError("the samplers were never clocked")
        nearest = instants[np.argmin(np.abs(instants - target))]
        if abs(nearest - target) > 0.1 * period:
            raise ValueError(f"no sampling instant near {target:.3e} s")
        chosen.append(nearest)
    start, stop = ramp.phase_at(events, chosen)
    return float(stop - start)


def _lag_basis(since, lag):
    rise = np.where(since > 0, since - lag * (1.0 - np.exp(-np.maximum(since, 0.0) / lag)), 0.0)
    return np.column_stack([np.ones_like(since), since, rise])


def _lag_residual(since, phase, lag):
    basis = _lag_basis(since, lag)
    coefficients = np.linalg.lstsq(basis, phase, rcond=None)[0]
    return float(np.sum((basis @ coefficients - phase) ** 2)), coefficients


def step_lag(events, step, before, shortest=0.1e-9):
    """First-order lag (s) of the ring frequency behind an input step, and the frequencies before and after (Hz).

    events are the ring's fine-step crossing times (ring_phase). The phase
    from step - before onward is fitted by a line before the step and, after
    it, by the line plus 16 df (s - lag (1 - exp(-s / lag))), s the time
    since the step. The lag is searched on a log grid and refined by golden
    section. Also returns the fit's rms residual in fine steps.
    """
    events = np.asarray(events, dtype=float)
    if events.ndim != 1 or events.size < 2 or not np.all(np.isfinite(events)) or np.any(np.diff(events) < 0):
        raise ValueError("crossing times must be finite and sorted")
    phase = np.arange(events.size, dtype=float)
    chosen = events >= step - before
    since, phase = events[chosen] - step, phase[chosen]
    if np.count_nonzero(since < 0) < 32 or np.count_nonzero(since > 0) < 64:
        raise ValueError("too few crossings on either side of the step")
    longest = since[-1] / 4

    grid = np.geomspace(shortest, longest, 80)
    errors = [_lag_residual(since, phase, lag)[0] for lag in grid]
    best = int(np.argmin(errors))
    if best in (0, grid.size - 1):
        raise ValueError("the lag lies at the end of its search range")
    low, high = np.log(grid[best - 1]), np.log(grid[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if _lag_residual(since, phase, math.exp(left))[0] < _lag_residual(since, phase, math.exp(right))[0]:
            high = right
        else:
            low = left
    lag = math.exp(0.5 * (low + high))
    error, (_, slope, change) = _lag_residual(since, phase, lag)
    if abs(change) < 1e-3 * abs(slope):
        raise ValueError("the step barely moves the ring frequency")
    return lag, slope / 16, (slope + change) / 16, math.sqrt(error / phase.size)


def transition_times(time, signal, low, high):
    """Time from low to high (rising) or high to low (falling) at every full swing."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not low < high:
        raise ValueError("low must lie below high")
    lows, highs = crossings(time, signal, low), crossings(time, signal, high)
    events = sorted([(t, 0) for t in lows] + [(t, 1) for t in highs])
    spans = [b[0] - a[0] for a, b in zip(events, events[1:]) if a[1] != b[1]]
    return np.array(spans)


def crossing_slopes(time, signal, start=0.0):
    """|d signal / dt| at every zero crossing after start, from the two points around it."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[time[index] > start]
    if index.size == 0:
        raise ValueError("no crossing after the start")
    return np.abs(signal[index + 1] - signal[index]) / (time[index + 1] - time[index])


def spectrum(text):
    """Frequency and density columns of an ngspice wrdata file."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            frequency, density = (float(value) for value in line.split()[:2])
        except ValueError:
            raise ValueError(f"line {number} is not two numbers: {line!r}") from None
        rows.append((frequency, density))
    if len(rows) < 2:
        raise ValueError("a noise spectrum needs two or more points")
    values = np.array(rows)
    if np.any(np.diff(values[:, 0]) <= 0) or np.any(values[:, 1] < 0) or not np.all(np.isfinite(values)):
        raise ValueError("noise spectrum frequencies must rise and densities be finite and positive")
    return values[:, 0], values[:, 1]


def band_rms(frequency, density, low, high):
    """rms (V) of a density (V/sqrt(Hz)) from low to high, log-log interpolated."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if low < frequency[0] or high > frequency[-1] or not low < high:
        raise ValueError(f"band {low:g} to {high:g} Hz lies outside the spectrum")
    grid = np.geomspace(low, high, 2000)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300) ** 2)))
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid))))


def jitter_kappa(noise_rms, slope, frequency, stages=8):
    """Ring jitter (s/sqrt(s)) from one stage's noise over the slope at its crossing.

    Each of the 2 * stages crossings per period adds an independent timing
    error of noise_rms / slope, so the error after a time dt grows as
    kappa * sqrt(dt) with kappa = sigma * sqrt(2 * stages * f).
    """
    if noise_rms < 0 or slope <= 0 or frequency <= 0:
        raise ValueError("noise must be non-negative, slope and frequency positive")
    return noise_rms / slope * math.sqrt(2 * stages * frequency)
