# ============================================================================
# test_counter_check.py     Counter check on synthetic waveforms
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from filca import counter_check  # noqa: E402
from filca.counter_check import WaveformError  # noqa: E402

VDD = 1.5
HALF = 4e-9
RELEASE = 5e-9
FIRST = 7e-9
EDGE = 50e-12
STEP = 10e-12


def ramp(events, start, stop):
    """Piecewise-linear logic wave crossing vdd/2 at each event time."""
    points = [(start, VDD if events[0][1] == 0 else 0.0)]
    level = points[0][1]
    for t, value in events:
        target = VDD * value
        if target != level:
            points += [(t - EDGE / 2, level), (t + EDGE / 2, target)]
            level = target
    points.append((stop, level))
    times, values = zip(*points)
    return np.array(times), np.array(values)


def waves(edges=44, tau=1e-9, counts=None, first_rising=False, phi_inverted=False):
    """PHI edges every half period from FIRST, the counter following with delay tau.

    tau is a number or a dict from bit to delay. counts gives the count after
    each edge, by default 0 then one up per edge.
    """
    stop = FIRST + (edges + 1) * HALF
    time = np.arange(0.0, stop, STEP)
    delay = tau if isinstance(tau, dict) else {bit: tau for bit in range(8)}
    if counts is None:
        counts = list(range(edges)) if not first_rising else list(range(1, edges + 1))

    phi_events = []
    high = not first_rising
    for k in range(edges):
        high = not high
        phi_events.append((FIRST + k * HALF, int(high != phi_inverted)))
    phi_start = int((not first_rising) != phi_inverted)
    t, v = ramp([(0.0, phi_start)] + phi_events, 0.0, stop)
    out = {"time": time, "phi": np.interp(time, t, v)}

    t, v = ramp([(0.0, 0), (RELEASE, 1)], 0.0, stop)
    out["rst_n"] = np.interp(time, t, v)

    code = 0
    bit_events = {bit: [(0.0, 0)] for bit in range(8)}
    for k, count in enumerate(counts):
        new = counter_check.gray(count % 256)
        for bit in range(8):
            if (new ^ code) >> bit & 1:
                bit_events[bit].append((FIRST + k * HALF + delay[bit], new >> bit & 1))
        code = new
    for bit in range(8):
        t, v = ramp(bit_events[bit], 0.0, stop)
        out[f"g{bit}"] = np.interp(time, t, v)
        out[f"gb{bit}"] = VDD - out[f"g{bit}"]
    return out


def analyse(data):
    return counter_check.analyse(data, VDD)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_clean_sequence_and_tau():
    result = analyse(waves(tau=1e-9))
    figures = counter_check.summary(result)
    assert figures["gray_errors"] == 0
    assert figures["tau_max_ns"] == pytest.approx(1.0, abs=1e-3)
    assert figures["tau_min_ns"] == pytest.approx(1.0, abs=1e-3)
    assert not result.edges[0].rising and result.edges[0].after == 0


def test_double_tau_changes_answer():
    figures = counter_check.summary(analyse(waves(tau=2e-9)))
    assert figures["gray_errors"] == 0
    assert figures["tau_max_ns"] == pytest.approx(2.0, abs=1e-3)


def test_tau_beyond_half_period_is_an_error():
    tau = {bit: 1e-9 for bit in range(8)}
    tau[5] = HALF + 0.3e-9
    result = analyse(waves(tau=tau))
    assert result.gray_errors > 0
    assert counter_check.summary(result)["tau_max_ns"] == pytest.approx(4.3, abs=1e-3)


def test_bit_that_never_moves_gives_infinite_tau():
    counts = list(range(40)) + [39] * 4
    result = analyse(waves(counts=counts))
    assert result.gray_errors > 0
    assert result.worst().tau == float("inf")


def test_first_rising_edge_counts():
    assert analyse(waves(first_rising=True)).gray_errors == 0


def test_skipped_step_is_an_error():
    counts = list(range(44))
    counts[20:] = [c + 1 for c in counts[20:]]
    result = analyse(waves(counts=counts))
    assert "step" in result.edges[20].error
    assert not any(edge.error for edge in result.edges[:20])
    assert all("parity" in edge.error for edge in result.edges[21:])


def test_first_falling_edge_must_not_move_the_count():
    counts = [128] + [128 + c for c in range(1, 44)]
    result = analyse(waves(counts=counts))
    assert result.gray_errors >= 1
    assert "first falling edge" in result.edges[0].error


def test_swapped_phi_edge_is_an_error():
    assert analyse(waves(phi_inverted=True)).gray_errors > 0


@pytest.mark.parametrize("slow,fast", [(3, 5), (5, 3)])
def test_worst_of_in_both_orders(slow, fast):
    tau = {bit: 1e-9 for bit in range(8)}
    tau[slow], tau[fast] = 1.5e-9, 0.7e-9
    figures = counter_check.summary(analyse(waves(tau=tau)))
    assert figures["tau_max_branch"] == slow
    assert figures["tau_max_ns"] == pytest.approx(1.5, abs=1e-3)
    assert figures["tau_min_ns"] == pytest.approx(0.7, abs=1e-3)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def write(path, data):
    names = ["time", "phi", "rst_n"] + [f"g{i}" for i in range(8)] + [f"gb{i}" for i in range(8)]
    rows = np.column_stack([data[name] for name in names])
    header = " ".join(["time"] + [f"v({name})" if name != "time" else name for name in names[1:]])
    np.savetxt(path, rows, header=header, comments="")


def test_load_round_trip(tmp_path):
    path = tmp_path / "waves.txt"
    write(path, waves())
    assert analyse(counter_check.load(path)).gray_errors == 0


def test_missing_file_raises(tmp_path):
    with pytest.raises(WaveformError):
        counter_check.load(tmp_path / "absent.txt")


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "waves.txt"
    write(path, waves())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace(" ", " x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(WaveformError):
        counter_check.load(path)


def test_missing_signal_raises():
    data = waves()
    del data["gb4"]
    with pytest.raises(WaveformError):
        analyse(data)


def test_nan_raises():
    data = waves()
    data["g2"][50] = np.nan
    with pytest.raises(WaveformError):
        analyse(data)


def test_no_release_raises():
    data = waves()
    data["rst_n"][:] = 0.0
    with pytest.raises(WaveformError):
        analyse(data)


def test_too_few_edges_raises():
    with pytest.raises(WaveformError):
        analyse(waves(edges=2))
