# ============================================================================
# test_restart.py           Watchdog restart measurement, known answers
# ============================================================================
import numpy as np
import pytest

from filca import startup

REGISTERS = np.arange(9) * 1e-6 + 0.6e-6
STALLED = [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 8.5]


def test_ring_running_from_the_restart():
    true_codes = np.array(STALLED + [100.0, 100.0])
    codes = np.array([0, 0, 0, 0, 0, 0, 0, 100, 99])
    periods, settled = startup.restart_samples(REGISTERS, codes, true_codes, 0.0, 1e-6, 8.7e-6)
    assert settled
    assert periods == pytest.approx(7.6)


def test_stall_start_moves_the_figure():
    true_codes = np.array(STALLED + [100.0, 100.0])
    codes = np.array([0, 0, 0, 0, 0, 0, 0, 100, 100])
    periods, _ = startup.restart_samples(REGISTERS, codes, true_codes, 2e-6, 1e-6, 8.7e-6)
    assert periods == pytest.approx(5.6)


@pytest.mark.parametrize("late_code", [200, 50, 2048 - 100])
def test_double_half_and_negated_codes_are_wrong(late_code):
    true_codes = np.array(STALLED + [100.0, 100.0])
    codes = np.array([0, 0, 0, 0, 0, 0, 0, 100, late_code])
    periods, settled = startup.restart_samples(REGISTERS, codes, true_codes, 0.0, 1e-6, 8.7e-6)
    assert not settled
    assert periods == pytest.approx(8.7)


def test_right_zero_codes_of_a_stall_do_not_count():
    true_codes = np.zeros(9)
    codes = np.zeros(9, dtype=int)
    periods, settled = startup.restart_samples(REGISTERS, codes, true_codes, 0.0, 1e-6, 8.7e-6)
    assert not settled
    assert periods == pytest.approx(8.7)


def test_a_wrong_code_after_a_right_one_moves_the_first():
    true_codes = np.array([0.0, 0.0, 100.0, 100.0, 100.0, 100.0, 100.0, 100.0, 100.0])
    codes = np.array([0, 0, 100, 100, 7, 100, 100, 100, 100])
    periods, settled = startup.restart_samples(REGISTERS, codes, true_codes, 0.0, 1e-6, 8.7e-6)
    assert settled
    assert periods == pytest.approx(5.6)


def test_codes_wrap_at_the_modulus():
    true_codes = np.array(STALLED + [2050.0, 2049.0])
    codes = np.array([0, 0, 0, 0, 0, 0, 0, 2, 1])
    periods, settled = startup.restart_samples(REGISTERS, codes, true_codes, 0.0, 1e-6, 8.7e-6)
    assert settled
    assert periods == pytest.approx(7.6)


@pytest.mark.parametrize("registers, codes, true_codes, period", [
    ([], [], [], 1e-6),
    (REGISTERS, np.zeros(8), np.zeros(9), 1e-6),
    (REGISTERS, np.zeros(9), np.zeros(9), 0.0),
])
def test_garbled_inputs_fail(registers, codes, true_codes, period):
    with pytest.raises(ValueError):
        startup.restart_samples(registers, codes, true_codes, 0.0, period, 8.7e-6)


def ring(frequency, stop, stall_until=0.0, noise=0.01, step=1e-10):
    """Stage differentials of a ring that sits at P = N until stall_until."""
    time = np.arange(0.0, stop, step)
    wiggle = noise * np.sin(2 * np.pi * 37e6 * time)
    running = np.clip(time - stall_until, 0.0, None)
    stages = []
    for k in range(8):
        swing = 0.5 * np.sin(2 * np.pi * frequency * running - np.pi * k / 8 - np.pi / 16)
        stages.append(np.where(time < stall_until, wiggle, swing))
    return time, stages


def test_phase_advance_of_a_running_ring():
    time, stages = ring(10e6, 2.2e-6)
    events = startup.stall_phase(time, stages, 0.05)
    advance = startup.phase_advance(events, [0.5e-6, 1.0e-6], [1.5e-6, 2.0e-6])
    assert advance == pytest.approx([160.0, 160.0], abs=1.0)


def test_stalled_ring_advances_zero():
    time, stages = ring(10e6, 3e-6, stall_until=2e-6)
    events = startup.stall_phase(time, stages, 0.05)
    advance = startup.phase_advance(events, [0.2e-6, 2.1e-6], [1.2e-6, 2.9e-6])
    assert advance[0] == 0.0
    assert advance[1] == pytest.approx(128.0, abs=2.0)


def test_wiggle_counts_without_hysteresis():
    time, stages = ring(10e6, 1e-6, stall_until=2e-6)
    assert startup.stall_phase(time, stages, 0.05).size == 0
    assert startup.stall_phase(time, stages, 0.0).size > 100


def test_a_run_ending_before_its_last_register_fails():
    with pytest.raises(ValueError):
        startup.restart_samples(REGISTERS, np.zeros(9), np.zeros(9), 0.0, 1e-6, 8.0e-6)
