# ============================================================================
# test_sampler_check.py     Sampler bench checks on made-up waveforms
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from filca.sampler_check import (  # noqa: E402
    WaveformError,
    clock_skew,
    crossings,
    decision_delays,
    hold_failures,
    read_wrdata,
)

VDD = 1.8
PERIOD = 1e-6
STEP = 1e-11


def ramp(time, start, level_from, level_to, edge=50e-12):
    """A level that moves linearly from one value to another at start."""
    share = np.clip((time - start) / edge, 0, 1)
    return level_from + (level_to - level_from) * share


def clock(time):
    """CLK low first, rising at 0.5, 1.5, 2.5 us and falling at 1, 2, 3 us."""
    value = np.zeros_like(time)
    for cycle in range(3):
        rise = 0.5e-6 + cycle * PERIOD
        value += ramp(time, rise, 0, VDD) - ramp(time, rise + 0.5e-6, 0, VDD)
    return value


def sampler(time, signs, delay):
    """A difference with the given sign at each rising edge and an ideal latch after it."""
    difference = np.full_like(time, 0.02 * signs[0])
    q = np.zeros_like(time)
    for cycle, sign in enumerate(signs):
        rise = 0.5e-6 + cycle * PERIOD
        flip = rise - 0.25e-6
        difference = np.where(time >= flip, 0.02 * sign, difference)
        q = np.where(time >= rise + delay, VDD if sign > 0 else 0.0, q)
    return difference, q, VDD - q


@pytest.fixture
def time():
    return np.arange(0, 3.2e-6, STEP)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(crossings(time, value, 0.25, True), [0.25, 2.25])
    assert np.allclose(crossings(time, value, 0.25, False), [1.75])


# ----------------------------------------------------------------------------
# Hold check
# ----------------------------------------------------------------------------
def test_correct_sampler_has_no_failures(time):
    pairs = {"a": sampler(time, [1, -1, 1], 1e-9), "b": sampler(time, [-1, 1, -1], 2e-9)}
    assert hold_failures(time, clock(time), pairs, VDD) == 0


def test_swapped_outputs_fail_every_instant(time):
    difference, q, qb = sampler(time, [1, -1, 1], 1e-9)
    pairs = {"a": (difference, qb, q)}
    assert hold_failures(time, clock(time), pairs, VDD, instants=10) == 20


def test_outputs_lost_in_reset_fail(time):
    difference, q, qb = sampler(time, [1, -1, 1], 1e-9)
    low = clock(time) < VDD / 2
    lost = np.where(low & (time > 0.9e-6), 0.0, q)
    pairs = {"a": (difference, lost, np.where(low & (time > 0.9e-6), 0.0, qb))}
    # q and qb both low through the CLK-low halves after 1 us: 2 halves of 10
    assert hold_failures(time, clock(time), pairs, VDD, instants=10) == 20


def test_late_glitch_in_the_half_is_caught(time):
    difference, q, qb = sampler(time, [1, 1, 1], 1e-9)
    glitch = (time > 1.4e-6) & (time < 1.46e-6)
    pairs = {"a": (difference, np.where(glitch, 0.0, q), qb)}
    assert hold_failures(time, clock(time), pairs, VDD, instants=101) >= 1


# ----------------------------------------------------------------------------
# Delay
# ----------------------------------------------------------------------------
def test_delay_is_the_time_to_the_first_output_crossing(time):
    pairs = {"a": sampler(time, [1, -1, 1], 1e-9), "b": sampler(time, [-1, 1, -1], 3e-9)}
    delays = decision_delays(time, clock(time), pairs, VDD)
    assert max(delays) == pytest.approx(3e-9 - 50e-12 / 2, abs=1e-11)
    assert min(delays) == pytest.approx(1e-9 - 50e-12 / 2, abs=1e-11)


def test_missing_decision_is_nan(time):
    difference, q, qb = sampler(time, [1, -1, 1], 1e-9)
    frozen = np.where(time > 1.4e-6, VDD, q)
    delays = decision_delays(time, clock(time), {"a": (difference, frozen, VDD - frozen)}, VDD)
    assert any(math.isnan(d) for d in delays)


# ----------------------------------------------------------------------------
# Skew
# ----------------------------------------------------------------------------
def test_skew_is_the_largest_spread_in_either_order(time):
    ck = clock(time)
    late = [VDD - np.interp(time - shift, time, ck) for shift in (100e-12, 130e-12, 160e-12, 110e-12)]
    assert clock_skew(time, ck, late, VDD) == pytest.approx(60e-12, abs=2e-12)
    assert clock_skew(time, ck, late[::-1], VDD) == pytest.approx(60e-12, abs=2e-12)


def test_tap_missing_edges_fails(time):
    ck = clock(time)
    taps = [VDD - ck, VDD - ck, np.full_like(time, VDD), VDD - ck]
    with pytest.raises(WaveformError):
        clock_skew(time, ck, taps, VDD)


# ----------------------------------------------------------------------------
# Input files
# ----------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time clk s0\n0 0 0\n1e-9 0.9 nonsense\n2e-9 1.8 1.8\n")
    with pytest.raises(WaveformError):
        read_wrdata(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time clk s0\n0 0 0\n1e-9 0.9\n2e-9 1.8 1.8\n")
    with pytest.raises(WaveformError):
        read_wrdata(path)


def test_file_round_trip(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time clk s0\n 0 0 0\n 1e-9 0.9 1.2\n 2e-9 1.8 1.8\n")
    waves = read_wrdata(path)
    assert list(waves) == ["time", "clk", "s0"]
    assert waves["s0"][1] == pytest.approx(1.2)


def test_clock_without_edges_fails(time):
    flat = np.zeros_like(time)
    with pytest.raises(WaveformError):
        hold_failures(time, flat, {"a": (flat, flat, flat)}, VDD)
