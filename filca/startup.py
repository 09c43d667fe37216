# ============================================================================
# startup.py                Settling of ring and counter after reset
# ============================================================================
import numpy as np

from filca.ramp import crossings

STAGES = 8
GOOD_PERIODS_NEEDED = 3
CODE_MODULUS = 2048
RIGHT_LSB = 4
RUNNING_LSB = 8
CODES_AFTER_RESTART = 2


def wavefronts(bits):
    """Wavefronts held by a ring state s0..s7, counting the twist from s7 to s0."""
    bits = [int(b) for b in bits]
    if len(bits) != STAGES:
        raise ValueError(f"{len(bits)} stage bits, {STAGES} expected")
    inside = sum(bits[k] != bits[k + 1] for k in range(STAGES - 1))
    return inside + (bits[-1] == bits[0])


def seeded_state(count, rng):
    """A ring state with exactly count wavefronts (1, 3, 5 or 7), drawn from rng."""
    if count not in (1, 3, 5, 7):
        raise ValueError("a twisted ring of eight stages holds 1, 3, 5 or 7 wavefronts")
    while True:
        bits = [int(b) for b in rng.integers(0, 2, STAGES)]
        if wavefronts(bits) == count:
            return bits


def gray_to_binary(gray_bits):
    """Binary value of Gray bits listed G0 first."""
    value = 0
    bit = 0
    for g in reversed(list(gray_bits)):
        bit ^= int(g)
        value = (value << 1) | bit
    return value


def ring_faults(time, differentials):
    """Times of half periods that do not carry exactly one wavefront in order.

    Between two crossings of stage 0, every other stage must cross once, in
    stage order and in the same direction as stage 0.
    """
    events = []
    for k, d in enumerate(differentials):
        for direction in (+1, -1):
            for t in crossings(time, d, 0.0, direction):
                events.append((t, k, direction))
    events.sort()
    starts = [i for i, e in enumerate(events) if e[1] == 0]
    faults = []
    checked = []
    for a, b in zip(starts[:-1], starts[1:]):
        direction = events[a][2]
        order = [(k, d) for _, k, d in events[a:b]]
        checked.append(events[a][0])
        if order != [(k, direction) for k in range(STAGES)]:
            faults.append(events[a][0])
    return np.array(checked), np.array(faults)


def counter_faults(time, phi, gray, threshold):
    """PHI edges after which the count did not step up by exactly one.

    The count is read late in each half period, after the counter delay.
    """
    edges = crossings(time, phi, threshold)
    if edges.size < 3:
        raise ValueError("fewer than three PHI edges")
    reads = edges[:-1] + 0.9 * np.diff(edges)
    values = []
    for t in reads:
        bits = [np.interp(t, time, g) > threshold for g in gray]
        values.append(gray_to_binary(bits))
    steps = (np.diff(values)) % 256
    faults = edges[1:-1][steps != 1]
    return edges, faults


def settle_periods(time, differentials, phi, gray, release, threshold):
    """Ring periods from the release until ring and count stay right.

    gray may be None to judge the ring alone. Returns (periods, settled). When the run ends before eight good periods
    follow the last fault, settled is False and periods counts the whole run
    after the release, so the figure fails any bound it should.
    """
    time = np.asarray(time)
    keep = time >= release
    time = time[keep]
    differentials = [np.asarray(d)[keep] for d in differentials]
    phi = np.asarray(phi)[keep]
    ring_checked, ring_bad = ring_faults(time, differentials)
    if gray is None:
        edges = crossings(time, phi, threshold)
        if edges.size < 3:
            raise ValueError("fewer than three PHI edges")
        count_bad = np.array([])
    else:
        gray = [np.asarray(g)[keep] for g in gray]
        edges, count_bad = counter_faults(time, phi, gray, threshold)
    bad = np.concatenate([ring_bad, count_bad])
    last_bad = bad.max() if bad.size else release
    good_edges = edges[edges > last_bad]
    if good_edges.size < 2:
        return (time[-1] - release) / _period(edges), False
    period = 2 * float(np.mean(np.diff(good_edges)))
    settled_at = good_edges[0]
    good_periods = (edges[-1] - settled_at) / period
    periods = (settled_at - release) / period
    if good_periods < GOOD_PERIODS_NEEDED or ring_checked.size == 0:
        return (time[-1] - release) / period, False
    return periods, True


def _period(edges):
    return 2 * float(np.mean(np.diff(edges)))


def stall_phase(time, differentials, hysteresis):
    """Crossing times of every stage, for a ring that may be stalled.

    A stalled ring sits with each pair near zero, so a crossing counts only
    once the pair has swung past the hysteresis.
    """
    events = [crossings(time, d, 0.0, 0, hysteresis) for d in differentials]
    return np.sort(np.concatenate(events))


def phase_advance(events, starts, stops):
    """Fine steps of the ring between each pair of instants.

    The phase holds still before the first and after the last crossing, so a
    stalled stretch advances by zero.
    """
    steps = np.arange(events.size, dtype=float)
    if events.size == 0:
        return np.zeros(np.asarray(starts).shape)
    return np.interp(stops, events, steps) - np.interp(starts, events, steps)


def restart_samples(registers, codes, true_codes, stall, period, end):
    """Sample periods from a stall to the first right code of a running ring.

    A code is right within RIGHT_LSB of the ring's own advance, and the ring
    runs when that advance exceeds RUNNING_LSB. The first right code must be
    followed by right codes of a running ring only, CODES_AFTER_RESTART in all.
    Returns (periods, settled). Unsettled, periods counts from the stall to
    the end of the run, so the figure fails any bound it should.
    """
    registers = np.asarray(registers, dtype=float)
    codes = np.asarray(codes, dtype=float)
    true_codes = np.asarray(true_codes, dtype=float)
    if not registers.size or registers.shape != codes.shape or codes.shape != true_codes.shape:
        raise ValueError("registers, codes and true codes must be equal, non-empty arrays")
    if end < registers[-1]:
        raise ValueError("the run ends before its last register")
    if period <= 0:
        raise ValueError("the sample period must be positive")
    error = (codes - true_codes + CODE_MODULUS // 2) % CODE_MODULUS - CODE_MODULUS // 2
    good = (np.abs(error) < RIGHT_LSB) & (true_codes > RUNNING_LSB) & (registers > stall)
    bad = np.nonzero(~good)[0]
    first = bad[-1] + 1 if bad.size else 0
    if registers.size - first < CODES_AFTER_RESTART:
        return (end - stall) / period, False
    return (registers[first] - stall) / period, True
