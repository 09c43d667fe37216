# ============================================================================
# tau.py                    Counter delay at every reference edge
# ============================================================================
import csv

import numpy as np

from filca.ramp import crossings

# Stage 0 sits at zero while the ring is cleared, where numerical wiggles
# would count as edges.
REFERENCE_HYSTERESIS = 0.02


def counter_delays(time, reference, gray, threshold, start, skip=1):
    """Delay from each stage-0 crossing to the counter bit that follows it.

    reference is the stage-0 differential and gray the bit waveforms, G0
    first. For each crossing after start, the first bit crossing before the
    next stage-0 crossing gives tau and the bit. No bit, or two bits, in that
    half period give tau = nan, which any window rejects. The first skip
    edges after start are left out, because a falling first edge after reset
    is absorbed by the Johnson stage and toggles nothing.
    Returns arrays: edge times, half periods, tau, bit (-1 where none).
    """
    edges = crossings(time, reference, hysteresis=REFERENCE_HYSTERESIS)
    edges = edges[edges > start][skip:]
    if edges.size < 3:
        raise ValueError("fewer than three reference edges after the start")
    events = sorted((t, k) for k, g in enumerate(gray) for t in crossings(time, g, threshold))
    times = np.array([t for t, _ in events])
    bits = np.array([k for _, k in events], dtype=int)
    taus, toggled = [], []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = np.nonzero((times > begin) & (times <= end))[0]
        if inside.size == 1:
            taus.append(times[inside[0]] - begin)
            toggled.append(bits[inside[0]])
        else:
            taus.append(np.nan)
            toggled.append(-1)
    return edges[:-1], np.diff(edges), np.array(taus), np.array(toggled)


def window_errors(taus, half_periods, aperture, skew):
    """Edges whose delay lies outside (aperture, half period - aperture - skew)."""
    taus = np.asarray(taus, dtype=float)
    half_periods = np.asarray(half_periods, dtype=float)
    if taus.shape != half_periods.shape or taus.size == 0:
        raise ValueError("delays and half periods must be equal, non-empty arrays")
    inside = (taus > aperture) & (taus < half_periods - aperture - skew)
    return int(np.count_nonzero(~inside))


def node_capacitance(table, rail):
    """Ring node capacitance (F) at a rail voltage, from a ring sweep table.

    A rail current I at frequency f charges all sixteen nodes once a period,
    so each node carries C = I / (16 f VR). Rails beyond the table take its
    end rows.
    """
    with open(table) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if len(rows) < 2:
        raise ValueError(f"{table}: fewer than two rows")
    rails = np.array([float(r["vr_v"]) for r in rows])
    loads = np.array([float(r["itop_ua"]) * 1e-6 / (16 * float(r["f_mhz"]) * 1e6 * float(r["vr_v"])) for r in rows])
    order = np.argsort(rails)
    return float(np.interp(rail, rails[order], loads[order]))


def stage_resistance(capacitance, frequency):
    """Output resistance (ohm) of a ring stage whose node switches at a ring frequency.

    A stage delay of 1 / (16 f) is ln 2 R C.
    """
    if capacitance <= 0 or frequency <= 0:
        raise ValueError("capacitance and frequency must be positive")
    return 1.0 / (16 * frequency * np.log(2) * capacitance)


def gray_code(count):
    """8-bit Gray code of a count, modulo 256."""
    count %= 256
    return count ^ (count >> 1)


def gray_bit(count):
    """Bit of the 8-bit Gray code that changes on the step to count, wrap included."""
    return (gray_code(count - 1) ^ gray_code(count)).bit_length() - 1
