# ============================================================================
# test_startup.py           Start-up measurement against known answers
# ============================================================================
import numpy as np
import pytest

from filca import startup


def ring_and_counter(frequency, stop, bad_until=0.0, skip_at=None, step=20e-12):
    """Ring differentials, PHI and Gray bits of an ideal counter."""
    time = np.arange(0.0, stop, step)
    cycles = frequency * time
    stages = [np.sin(2 * np.pi * cycles - np.pi * k / 8) for k in range(8)]
    if bad_until > 0:
        early = time < bad_until
        stages[3] = np.where(early, np.sin(6 * np.pi * cycles - 3 * np.pi / 8), stages[3])
    phi = np.where(stages[0] > 0, 1.8, 0.0)
    count = np.floor(2 * cycles + 0.5).astype(int)
    if skip_at is not None:
        count = count + (time > skip_at)
    gray = count ^ (count >> 1)
    bits = [np.where((gray >> k) & 1, 1.8, 0.0) for k in range(8)]
    return time, stages, phi, bits


def test_wavefront_count_and_seeds():
    assert startup.wavefronts([1, 1, 1, 1, 0, 0, 0, 0]) == 1
    assert startup.wavefronts([1, 0, 1, 0, 1, 0, 1, 0]) == 7
    rng = np.random.default_rng(3)
    for count in (1, 3, 5):
        assert startup.wavefronts(startup.seeded_state(count, rng)) == count
    with pytest.raises(ValueError):
        startup.seeded_state(2, rng)


def test_gray_to_binary():
    for n in range(256):
        gray = n ^ (n >> 1)
        assert startup.gray_to_binary([(gray >> k) & 1 for k in range(8)]) == n


def test_clean_start_settles_at_once():
    time, stages, phi, bits = ring_and_counter(20e6, 1.5e-6)
    periods, settled = startup.settle_periods(time, stages, phi, bits, 0.1e-6, 0.9)
    assert settled
    assert periods < 1.0


def test_a_wrong_wave_delays_settling():
    time, stages, phi, bits = ring_and_counter(20e6, 1.5e-6, bad_until=0.4e-6)
    periods, settled = startup.settle_periods(time, stages, phi, bits, 0.1e-6, 0.9)
    assert settled
    assert periods == pytest.approx(6.0, abs=1.0)


def test_a_skipped_count_is_a_fault():
    time, stages, phi, bits = ring_and_counter(20e6, 1.5e-6, skip_at=0.5e-6)
    periods, settled = startup.settle_periods(time, stages, phi, bits, 0.1e-6, 0.9)
    assert settled
    assert periods > 7.0


def test_never_settling_is_reported():
    time, stages, phi, bits = ring_and_counter(20e6, 0.8e-6, bad_until=0.7e-6)
    periods, settled = startup.settle_periods(time, stages, phi, bits, 0.1e-6, 0.9)
    assert not settled
    assert periods > 8


def test_garbled_input_fails():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(ValueError):
        startup.counter_faults(time, np.zeros(100), [np.zeros(100)] * 8, 0.9)
    with pytest.raises(ValueError):
        startup.wavefronts([1, 0, 1])


def test_ring_alone_ignores_the_count():
    time, stages, phi, bits = ring_and_counter(20e6, 1.5e-6, skip_at=0.5e-6)
    periods, settled = startup.settle_periods(time, stages, phi, None, 0.1e-6, 0.9)
    assert settled
    assert periods < 1.0
    time, stages, phi, bits = ring_and_counter(20e6, 1.5e-6, bad_until=0.4e-6)
    periods, settled = startup.settle_periods(time, stages, phi, None, 0.1e-6, 0.9)
    assert periods == pytest.approx(6.0, abs=1.0)
