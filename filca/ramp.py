# ============================================================================
# ramp.py                   Code errors against the ring's own phase
# ============================================================================
import numpy as np

CODE_MODULUS = 2048
COARSE_STEP = 4


def crossings(time, signal, level=0.0, direction=0, hysteresis=0.0):
    """Interpolated times where signal crosses level (+1 rising, -1 falling, 0 both).

    With a hysteresis, a crossing counts only once the signal has gone that far
    past the level, so wiggles of a node held near the level are ignored.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be equal arrays of two or more points")
    if not np.all(np.isfinite(signal)) or not np.all(np.diff(time) > 0):
        raise ValueError("signal not finite or time not increasing")
    above = signal > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    if hysteresis > 0:
        index = _settled(signal, index, hysteresis)
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    a, b = signal[index], signal[index + 1]
    return time[index] + (time[index + 1] - time[index]) * (-a / (b - a))


def _settled(signal, index, hysteresis):
    """Keep the last raw crossing before each move past the hysteresis band."""
    state = 0
    kept = []
    for i in range(signal.size):
        if signal[i] > hysteresis and state != 1:
            state = 1
        elif signal[i] < -hysteresis and state != -1:
            state = -1
        else:
            continue
        before = index[index < i]
        if before.size and (not kept or before[-1] != kept[-1]):
            kept.append(before[-1])
    return np.array(kept, dtype=int)


def ring_phase(time, differentials):
    """Phase in fine steps as a function of time, from every stage crossing.

    Each crossing of any stage's differential pair, in either direction, is
    one fine step, so a period of an eight-stage ring counts sixteen. Returns
    the sorted crossing times; phase(t) interpolates between them.
    """
    events = np.sort(np.concatenate([crossings(time, d) for d in differentials]))
    if events.size < 2:
        raise ValueError("the ring does not oscillate")
    return events


def phase_at(events, instants):
    """Fine-step phase at each instant, interpolated between crossings."""
    instants = np.asarray(instants, dtype=float)
    if instants.min() < events[0] or instants.max() > events[-1]:
        raise ValueError("an instant lies outside the crossings")
    return np.interp(instants, events, np.arange(events.size, dtype=float))


def wrap(error):
    """Code difference folded into [-1024, 1024)."""
    return (np.asarray(error) + CODE_MODULUS // 2) % CODE_MODULUS - CODE_MODULUS // 2


def code_errors(codes, true_codes):
    """Per-sample error, the largest magnitude and the count of coarse errors."""
    codes = np.asarray(codes, dtype=float)
    true_codes = np.asarray(true_codes, dtype=float)
    if codes.shape != true_codes.shape or codes.size == 0:
        raise ValueError("codes and true codes must be equal, non-empty arrays")
    error = wrap(codes - true_codes)
    worst = float(np.max(np.abs(error)))
    coarse = int(np.count_nonzero(np.abs(error) >= COARSE_STEP))
    return error, worst, coarse


def bits_to_codes(bits, threshold):
    """Integer codes from bit waveforms listed LSB first."""
    codes = np.zeros(np.asarray(bits[0]).shape, dtype=int)
    for weight, bit in enumerate(bits):
        codes += (np.asarray(bit) > threshold).astype(int) << weight
    return codes


def registered_codes(time, code, clk, ckb, events, threshold, read_delay):
    """Codes registered at the falling CLK edges and the ring's own advance for each.

    Codes are judged from the first non-zero one. Each is paired with the phase
    advance between the two sampling instants (falling ckb) before its edge.
    Returns every register instant, the judged codes and their true values.
    """
    samples = crossings(time, ckb, threshold, -1)
    registers = crossings(time, clk, threshold, -1)
    registers = registers[registers + read_delay < time[-1]]
    codes = np.rint(sample_at(time, code, registers + read_delay)).astype(int)
    valid = np.nonzero(codes != 0)[0]
    if valid.size == 0:
        raise ValueError("DOUT never left zero")
    true_codes = []
    for edge in registers[valid[0]:]:
        before = samples[samples < edge]
        if before.size < 2:
            raise ValueError(f"fewer than two samples before {edge:.3e} s")
        start, stop = phase_at(events, before[-2:])
        true_codes.append(stop - start)
    return registers, codes[valid[0]:], np.array(true_codes)


def sample_at(time, signal, instants):
    """Signal values at instants, rejecting instants outside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("an instant lies outside the record")
    return np.interp(instants, time, signal)


def complementary(time, separation, edges, window, level):
    """Count edges around which any sampler pair is not complementary.

    separation is the smallest |q - qb| over all samplers at each time point.
    Each edge is judged over [edge - window, edge + window].
    """
    failures = 0
    for edge in edges:
        inside = (time >= edge - window) & (time <= edge + window)
        if not np.any(inside):
            raise ValueError(f"no time point within {window} s of the edge at {edge}")
        if np.min(separation[inside]) < level:
            failures += 1
    return failures
