# ============================================================================
# counter_check.py          Gray sequence and delay of the counter
# ============================================================================
"""Check the counter's Gray sequence and its delay from waveforms.

A state is read at each PHI crossing, so a bit that is still moving when the
next edge arrives (a delay beyond half a period) shows up as a wrong step.
"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BITS = 8


class WaveformError(ValueError):
    """Raised on missing, garbled or too short waveforms."""


@dataclass
class Edge:
    time: float
    rising: bool
    before: int
    after: int
    error: str = ""
    bit: int = -1
    tau: float = float("nan")


@dataclass
class Result:
    edges: list = field(default_factory=list)

    @property
    def gray_errors(self):
        return sum(1 for edge in self.edges if edge.error)

    @property
    def timed(self):
        return [edge for edge in self.edges if edge.bit >= 0]

    def worst(self):
        """Edge with the longest delay."""
        timed = self.timed
        if not timed:
            raise WaveformError("no edge toggled a bit, so no delay was measured")
        return max(timed, key=lambda edge: edge.tau)

    def best(self):
        """Edge with the shortest delay."""
        timed = self.timed
        if not timed:
            raise WaveformError("no edge toggled a bit, so no delay was measured")
        return min(timed, key=lambda edge: edge.tau)

    def per_bit(self):
        """Longest delay seen on each bit."""
        worst = {}
        for edge in self.timed:
            worst[edge.bit] = max(worst.get(edge.bit, edge.tau), edge.tau)
        return dict(sorted(worst.items()))


# ----------------------------------------------------------------------------
# Gray code
# ----------------------------------------------------------------------------
def gray(n):
    return n ^ (n >> 1)


def binary(code):
    n = 0
    while code:
        n ^= code
        code >>= 1
    return n


def parity(code):
    return bin(code).count("1") & 1


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
def signal_names():
    names = ["phi", "rst_n"]
    names += [f"g{i}" for i in range(BITS)]
    names += [f"gb{i}" for i in range(BITS)]
    return names


def load(path):
    """Read a wrdata file with one time column and a header of vector names."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path} holds no waveform")
    header = [name.lower().removeprefix("v(").removesuffix(")") for name in lines[0]]
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise WaveformError(f"{path} has a non-numeric entry: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path} has rows of unequal length")
    waves = {name: data[:, k] for k, name in enumerate(header)}
    return check(waves)


def check(waves):
    """Every signal present and finite, time strictly increasing."""
    for name in ["time", *signal_names()]:
        if name not in waves:
            raise WaveformError(f"signal {name} is missing")
        if not np.all(np.isfinite(waves[name])):
            raise WaveformError(f"signal {name} holds a non-finite value")
        if len(waves[name]) != len(waves["time"]):
            raise WaveformError(f"signal {name} has the wrong length")
    if np.any(np.diff(waves["time"]) <= 0):
        raise WaveformError("time does not increase")
    return waves


def crossings(time, values, level):
    """Interpolated crossings of a level as (time, rising) pairs."""
    high = values >= level
    index = np.nonzero(high[1:] != high[:-1])[0]
    out = []
    for k in index:
        v0, v1 = values[k], values[k + 1]
        t = time[k] + (level - v0) * (time[k + 1] - time[k]) / (v1 - v0)
        out.append((float(t), bool(high[k + 1])))
    return out


def state(waves, t, vdd):
    """Gray code at an instant, or None when a bit pair is not complementary."""
    code = 0
    for i in range(BITS):
        q = np.interp(t, waves["time"], waves[f"g{i}"]) > vdd / 2
        qb = np.interp(t, waves["time"], waves[f"gb{i}"]) > vdd / 2
        if q == qb:
            return None
        code |= int(q) << i
    return code


def first_crossing(waves, name, start, stop, vdd):
    for t, _ in crossings(waves["time"], waves[name], vdd / 2):
        if start < t <= stop:
            return t
    return None


# ----------------------------------------------------------------------------
# Sequence and delay
# ----------------------------------------------------------------------------
def analyse(waves, vdd):
    """Check every PHI edge after the reset release and time the bit it should toggle.

    The state after an edge is read at the next edge. A first falling edge
    after the release must leave the count at zero (Johnson absorption). A
    bit that never moves gives an infinite delay, so the worst delay cannot
    pass by leaving out the edge that failed.
    """
    waves = check(waves)
    if not vdd > 0:
        raise WaveformError(f"supply {vdd} is not positive")
    time = waves["time"]
    releases = [t for t, rising in crossings(time, waves["rst_n"], vdd / 2) if rising]
    if not releases:
        raise WaveformError("rst_n is never released")
    release = releases[-1]
    phi = [(t, rising) for t, rising in crossings(time, waves["phi"], vdd / 2) if t > release]
    if len(phi) < 3:
        raise WaveformError(f"only {len(phi)} PHI edges after the release")

    result = Result()
    previous = state(waves, phi[0][0], vdd)
    initial_error = "" if previous == 0 else f"state {previous} at the first edge, not zero"
    for k, (t, rising) in enumerate(phi[:-1]):
        after = state(waves, phi[k + 1][0], vdd)
        edge = Edge(time=t, rising=rising, before=previous, after=after)
        result.edges.append(edge)
        if k == 0 and initial_error:
            edge.error = initial_error
        elif previous is None or after is None:
            edge.error = "outputs not complementary"
        elif k == 0 and not rising:
            if after != previous:
                edge.error = f"first falling edge moved the count from {previous} to {after}"
        elif binary(after) != (binary(previous) + 1) % (1 << BITS):
            edge.error = f"step from Gray {previous:08b} to {after:08b}"
        elif parity(after) != int(rising):
            edge.error = f"parity {parity(after)} after a {'rising' if rising else 'falling'} edge"
        if previous is not None and not (k == 0 and not rising):
            edge.bit = (gray((binary(previous) + 1) % (1 << BITS)) ^ previous).bit_length() - 1
            q = first_crossing(waves, f"g{edge.bit}", t, time[-1], vdd)
            qb = first_crossing(waves, f"gb{edge.bit}", t, time[-1], vdd)
            edge.tau = max(q, qb) - t if q is not None and qb is not None else float("inf")
        previous = after
    return result


def summary(result):
    """Figures printed by the bench, delays in ns."""
    worst = result.worst()
    best = result.best()
    figures = {
        "gray_errors": result.gray_errors,
        "edges": len(result.edges),
        "tau_max_ns": worst.tau * 1e9,
        "tau_min_ns": best.tau * 1e9,
        "tau_max_branch": worst.bit,
    }
    for bit, tau in result.per_bit().items():
        figures[f"tau_g{bit}_ns"] = tau * 1e9
    return figures
