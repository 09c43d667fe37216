# ============================================================================
# test_tau.py               Counter delay measurement against known answers
# ============================================================================
import numpy as np
import pytest

from filca import tau


def counter_waves(frequency, delay, stop, late_bit=None, late_delay=None, step=10e-12, first=1):
    """Stage-0 sine and ideal Gray bits that toggle a delay after each crossing."""
    time = np.arange(0.0, stop, step)
    reference = np.sin(2 * np.pi * frequency * time)
    half = 0.5 / frequency
    count = np.zeros_like(time, dtype=int)
    for n in range(1, int(stop / half) + 1 - first + 1):
        target = n ^ (n >> 1)
        changed = (target ^ ((n - 1) ^ ((n - 1) >> 1))).bit_length() - 1
        extra = late_delay if changed == late_bit else delay
        count[time >= (n + first - 1) * half + extra] = n
    gray = count ^ (count >> 1)
    bits = [np.where((gray >> k) & 1, 1.8, 0.0) for k in range(8)]
    return time, reference, bits


def test_known_delay_is_measured():
    time, reference, bits = counter_waves(100e6, 1.2e-9, 0.4e-6)
    edges, halves, taus, toggled = tau.counter_delays(time, reference, bits, 0.9, 1e-9)
    assert np.nanmax(taus) == pytest.approx(1.2e-9, abs=2e-11)
    assert np.nanmin(taus) == pytest.approx(1.2e-9, abs=2e-11)
    assert halves == pytest.approx(5e-9, abs=1e-11)
    assert tau.window_errors(taus, halves, 50e-12, 50e-12) == 0


def test_doubled_delay_is_seen():
    time, reference, bits = counter_waves(100e6, 2.4e-9, 0.2e-6)
    _, _, taus, _ = tau.counter_delays(time, reference, bits, 0.9, 1e-9)
    assert np.nanmax(taus) == pytest.approx(2.4e-9, abs=2e-11)


def test_a_slow_branch_beyond_half_a_period_is_an_error():
    time, reference, bits = counter_waves(100e6, 1.0e-9, 0.4e-6, late_bit=5, late_delay=5.3e-9)
    edges, halves, taus, toggled = tau.counter_delays(time, reference, bits, 0.9, 1e-9)
    assert tau.window_errors(taus, halves, 50e-12, 50e-12) >= 1


def test_a_delay_inside_the_aperture_is_an_error():
    time, reference, bits = counter_waves(100e6, 0.03e-9, 0.1e-6)
    _, halves, taus, _ = tau.counter_delays(time, reference, bits, 0.9, 1e-9)
    assert tau.window_errors(taus, halves, 50e-12, 50e-12) == taus.size


@pytest.mark.parametrize("order", [(1e-9, 4.95e-9), (4.95e-9, 1e-9)])
def test_window_judges_either_order(order):
    assert tau.window_errors(np.array(order), np.array([5e-9, 5e-9]), 50e-12, 50e-12) == 1


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        tau.window_errors([], [], 0, 0)
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(ValueError):
        tau.counter_delays(time, np.ones(1000), [np.zeros(1000)] * 8, 0.9, 0)


def test_an_absorbed_first_edge_is_skipped():
    time, reference, bits = counter_waves(100e6, 1.2e-9, 0.2e-6, first=2)
    _, halves, taus, _ = tau.counter_delays(time, reference, bits, 0.9, 1e-9, skip=0)
    assert np.isnan(taus[0])
    _, halves, taus, _ = tau.counter_delays(time, reference, bits, 0.9, 1e-9, skip=1)
    assert not np.isnan(taus[0])


def test_stage_resistance_matches_the_ring_delay(tmp_path):
    table = tmp_path / "ring.csv"
    table.write_text("# test\nitop_ua,f_mhz,vr_v\n16,48,0.8\n32,80,0.9\n")
    capacitance = tau.node_capacitance(table, 0.8)
    assert capacitance == pytest.approx(16e-6 / (16 * 48e6 * 0.8))
    assert tau.node_capacitance(table, 1.2) == pytest.approx(32e-6 / (16 * 80e6 * 0.9))
    resistance = tau.stage_resistance(capacitance, 48e6)
    assert np.log(2) * resistance * capacitance == pytest.approx(1 / (16 * 48e6))
    with pytest.raises(ValueError):
        tau.stage_resistance(capacitance, 0)


@pytest.mark.parametrize("count,bit", [(1, 0), (2, 1), (4, 2), (63, 0), (64, 6), (96, 5), (128, 7),
                                       (192, 6), (256, 7), (257, 0)])
def test_gray_bit_follows_the_sequence(count, bit):
    assert tau.gray_bit(count) == bit


def test_gray_code_wraps_at_256():
    assert [tau.gray_code(n) for n in (0, 1, 2, 3, 255, 256, 257)] == [0, 1, 3, 2, 128, 0, 1]
