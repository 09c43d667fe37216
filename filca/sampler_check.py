# ============================================================================
# sampler_check.py          Sampler bench waveform checks
# ============================================================================
"""Hold, delay and clock skew checks on the sampler bench's waveforms."""

import math
from pathlib import Path

import numpy as np

HIGH = 0.8
LOW = 0.2


class WaveformError(ValueError):
    """The waveform file is missing, garbled or lacks a needed signal."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveformError(f"{path} holds no samples")
    names = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveformError(f"{path} has a garbled sample: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveformError(f"{path} has rows that do not match its {len(names)} names")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path} has a non-finite value or time running backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def signal(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise WaveformError(f"signal {name} is missing") from None


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def at(time, value, instant):
    return float(np.interp(instant, time, value))


def clock_edges(time, clock, vdd):
    """Rising and falling edges of the sample clock at vdd/2."""
    rises = crossings(time, clock, vdd / 2, True)
    falls = crossings(time, clock, vdd / 2, False)
    if len(rises) < 2 or len(falls) < 1:
        raise WaveformError("the clock has too few edges")
    return rises, falls


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
def hold_failures(time, clock, pairs, vdd, instants=32):
    """Wrong or non-complementary outputs through every CLK-low half.

    pairs maps a sampler name to (input difference, q, qb). Each CLK-low half
    runs from a falling edge to the next rising edge and is checked at evenly
    spaced instants, ends included, against the sign of the input difference
    at the rising edge before it. A half with no decision before it is skipped.
    """
    rises, falls = clock_edges(time, clock, vdd)
    failures = 0
    checked = 0
    for fall in falls:
        before = rises[rises < fall]
        after = rises[rises > fall]
        if len(before) == 0 or len(after) == 0:
            continue
        decision, end = before[-1], after[0]
        for difference, q, qb in pairs.values():
            want = at(time, difference, decision) > 0
            for instant in np.linspace(fall, end, instants):
                high, low = (q, qb) if want else (qb, q)
                good = at(time, high, instant) > HIGH * vdd and at(time, low, instant) < LOW * vdd
                failures += not good
                checked += 1
    if checked == 0:
        raise WaveformError("no CLK-low half follows a decision")
    return failures


def decision_delays(time, clock, pairs, vdd):
    """Delay from each rising CLK edge to the first output crossing of vdd/2.

    Only decisions that change the output are timed. The first rising edge
    is skipped because the hold latch starts from an undefined state. A
    changed decision with no crossing before the next falling edge is NaN.
    """
    rises, falls = clock_edges(time, clock, vdd)
    delays = []
    for rise in rises[1:]:
        later = falls[falls > rise]
        if len(later) == 0:
            continue
        end = later[0]
        for difference, q, qb in pairs.values():
            want = at(time, difference, rise) > 0
            previous = at(time, q, rise) > vdd / 2
            if want == previous:
                continue
            edges = []
            for output in (q, qb):
                for rising in (True, False):
                    found = crossings(time, output, vdd / 2, rising)
                    edges += [t for t in found if rise < t < end]
            delays.append(min(edges) - rise if edges else math.nan)
    return delays


def clock_skew(time, clock, taps, vdd):
    """Largest spread of the tap crossings after each clock edge."""
    rises, falls = clock_edges(time, clock, vdd)
    worst = 0.0
    for edge, tap_rising in [(t, False) for t in rises] + [(t, True) for t in falls]:
        arrivals = []
        for tap in taps:
            found = crossings(time, tap, vdd / 2, tap_rising)
            found = found[found > edge]
            if len(found) == 0:
                if edge > time[-1] - 5e-9:
                    break
                raise WaveformError("a clock tap misses an edge")
            arrivals.append(found[0])
        if len(arrivals) == len(taps):
            worst = max(worst, max(arrivals) - min(arrivals))
    return worst
