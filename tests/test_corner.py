# ============================================================================
# test_corner.py            Model parameters from block-run records
# ============================================================================
import math

import numpy as np
import pytest

from filca import corner, tau


def test_figures_in_order_and_refusals():
    text = "a_mhz = 1.5\nnoise\nonoise.x1.r = 2e-9\n"
    assert corner.figures(text, ["onoise.x1.r", "a_mhz"]) == [2e-9, 1.5]
    with pytest.raises(ValueError):
        corner.figures(text, ["a_mhz", "b_mhz"])
    with pytest.raises(ValueError):
        corner.figures(text + "a_mhz = 2\n", ["a_mhz"])
    with pytest.raises(ValueError):
        corner.figures("a_mhz = nan\n", ["a_mhz"])
    with pytest.raises(ValueError):
        corner.figures("a_mhz = 1.5x\n", ["a_mhz"])


def test_table_refuses_bad_points():
    corner.table([0.5, 0.6], [1e6, 2e6])
    for volts, frequencies in (([0.6, 0.5], [1e6, 2e6]), ([0.5, 0.6], [2e6, 1e6]),
                               ([0.5, 0.6], [0, 1e6]), ([0.5], [1e6]), ([0.5, 0.6], [1e6])):
        with pytest.raises(ValueError):
            corner.table(volts, frequencies)


def gray_run(first, edges, delay_of_bit):
    bits = [tau.gray_bit(first + n + 1) for n in range(edges)]
    return bits, [delay_of_bit(b) for b in bits]


def test_delays_per_bit_from_a_gray_run():
    bits, taus = gray_run(60, 70, lambda b: 1e-9 + 0.1e-9 * b)
    delays = corner.delays_per_bit(bits, taus)
    assert delays == pytest.approx([1e-9 + 0.1e-9 * b for b in range(8)])


def test_delays_per_bit_refusals():
    bits, taus = gray_run(60, 70, lambda b: 1e-9)
    with pytest.raises(ValueError):
        corner.delays_per_bit(bits[:40], taus[:40])          # no G7
    skipped = bits[:10] + bits[11:]
    with pytest.raises(ValueError):
        corner.delays_per_bit(skipped, taus[:-1])
    with pytest.raises(ValueError):
        corner.delays_per_bit(bits[:5] + [-1] + bits[6:], taus)
    with pytest.raises(ValueError):
        corner.delays_per_bit(bits, taus[:5] + [math.nan] + taus[6:])


def test_transition_time_of_a_trapezoid():
    time = np.linspace(0, 40e-9, 40001)
    rise, fall = 1e-9, 2e-9
    signal = np.interp(time, [0, 10e-9, 10e-9 + rise, 25e-9, 25e-9 + fall, 40e-9], [0, 0, 1.8, 1.8, 0, 0])
    spans = corner.transition_times(time, signal, 0.18, 1.62)
    assert spans == pytest.approx([0.8 * rise, 0.8 * fall], rel=1e-3)


def test_crossing_slope_of_a_sine():
    time = np.linspace(0, 1e-6, 200001)
    signal = 0.5 * np.sin(2 * np.pi * 10e6 * time)
    slopes = corner.crossing_slopes(time, signal, 1e-9)
    assert slopes == pytest.approx(0.5 * 2 * np.pi * 10e6, rel=1e-3)


def test_band_rms_of_white_and_flicker():
    frequency = np.geomspace(10, 1e5, 201)
    white = np.full(frequency.size, 100e-9)
    assert corner.band_rms(frequency, white, 100, 10e3) == pytest.approx(100e-9 * math.sqrt(9900), rel=1e-3)
    flicker = 1e-6 / np.sqrt(frequency)
    assert corner.band_rms(frequency, flicker, 100, 10e3) == pytest.approx(1e-6 * math.sqrt(math.log(100)), rel=1e-3)
    with pytest.raises(ValueError):
        corner.band_rms(frequency, white, 1, 10e3)


def test_spectrum_refusals():
    assert corner.spectrum(" 1 2\n 10 3\n")[1] == pytest.approx([2, 3])
    for text in ("", " 1 2\n", " 1 2\n 1 3\n", " 1 2\n 10 x\n", " 1 2\n 10 -3\n"):
        with pytest.raises(ValueError):
            corner.spectrum(text)


def test_jitter_kappa():
    # 1 mV over 0.25 V/ns is 4 ps a crossing; 16 crossings a period at 30 MHz
    kappa = corner.jitter_kappa(1e-3, 0.25e9, 30e6)
    assert kappa == pytest.approx(4e-12 * math.sqrt(16 * 30e6))
    assert corner.jitter_kappa(2e-3, 0.25e9, 30e6) == pytest.approx(2 * kappa)
    with pytest.raises(ValueError):
        corner.jitter_kappa(1e-3, -0.25e9, 30e6)


def test_sample_advance_of_an_ideal_ring():
    frequency = 7.3e6
    time = np.linspace(0, 2.3e-6, 230001)
    differentials = [np.sin(2 * np.pi * frequency * time - k * np.pi / 8) for k in range(8)]
    ckb = np.where(((time - 0.1e-6) % 1e-6) < 0.5e-6, 0.0, 1.8)
    advance = corner.sample_advance(time, differentials, ckb, 0.9, 1.1e-6, 1e-6)
    assert advance == pytest.approx(16 * frequency * 1e-6, abs=0.05)
    with pytest.raises(ValueError):
        corner.sample_advance(time, differentials, ckb, 0.9, 1.6e-6, 1e-6)
    with pytest.raises(ValueError):
        corner.sample_advance(time, differentials, np.full(time.size, 1.8), 0.9, 1.1e-6, 1e-6)


def lag_events(lag, before=30e6, after=34e6, step=600e-9, stop=1.6e-6):
    # fine-step crossing times of a ring whose frequency follows a lagged step
    time = np.linspace(0.0, stop, 400001)
    since = np.maximum(time - step, 0.0)
    phase = 16 * (before * time + (after - before) * (since - lag * (1 - np.exp(-since / lag))))
    return np.interp(np.arange(1, np.floor(phase[-1])), phase, time)


@pytest.mark.parametrize("lag", [20e-9, 45e-9, 90e-9])
def test_step_lag_recovers_a_known_lag(lag):
    found, before, after, residual = corner.step_lag(lag_events(lag), 600e-9, 400e-9)
    assert found == pytest.approx(lag, rel=0.01)
    assert before == pytest.approx(30e6, rel=1e-4)
    assert after == pytest.approx(34e6, rel=1e-4)
    assert residual < 0.01


def test_step_lag_of_a_falling_step():
    found, before, after, _ = corner.step_lag(lag_events(40e-9, 34e6, 30e6), 600e-9, 400e-9)
    assert found == pytest.approx(40e-9, rel=0.01)
    assert before > after


def test_step_lag_refuses_bad_records():
    events = lag_events(40e-9)
    with pytest.raises(ValueError):
        corner.step_lag(events[::-1], 600e-9, 400e-9)
    with pytest.raises(ValueError):
        corner.step_lag(events[events < 620e-9], 600e-9, 400e-9)
    with pytest.raises(ValueError):
        corner.step_lag(np.where(events > 1e-6, np.nan, events), 600e-9, 400e-9)
    with pytest.raises(ValueError):
        corner.step_lag(lag_events(40e-9, 30e6, 30e6), 600e-9, 400e-9)
