# ============================================================================
# test_sndr.py              SNDR of known code records
# ============================================================================
import math

import numpy as np
import pytest

from filca.sndr import LOBE, coherent_tone, measure

RATE = 1e6
BAND = 10e3


def sine(samples, amplitude, tone, offset=500.0):
    return offset + amplitude * np.sin(2 * np.pi * tone / RATE * np.arange(samples) + 0.3)


def band_bins(samples):
    return math.floor(BAND * samples / RATE) - LOBE


def test_sine_in_white_noise():
    samples = 65536
    tone = coherent_tone(2e3, RATE, samples)
    noise = np.random.default_rng(7).normal(0, 2.0, samples)
    result = measure(sine(samples, 100.0, tone) + noise, RATE, BAND)
    expected = 10 * math.log10(100.0 ** 2 * samples / (4 * 2.0 ** 2 * band_bins(samples)))
    assert result.sndr_db == pytest.approx(expected, abs=0.5)
    assert result.tone_hz == pytest.approx(tone)


def test_incoherent_tone_reads_the_same():
    samples = 65536
    noise = np.random.default_rng(8).normal(0, 2.0, samples)
    result = measure(sine(samples, 100.0, 2.0137e3) + noise, RATE, BAND, tone=2e3)
    expected = 10 * math.log10(100.0 ** 2 * samples / (4 * 2.0 ** 2 * band_bins(samples)))
    assert result.sndr_db == pytest.approx(expected, abs=0.5)


def test_quarter_noise_adds_6_db():
    samples = 65536
    tone = coherent_tone(2e3, RATE, samples)
    noise = np.random.default_rng(9).normal(0, 1.0, samples)
    loud = measure(sine(samples, 100.0, tone) + 2 * noise, RATE, BAND)
    quiet = measure(sine(samples, 100.0, tone) + noise, RATE, BAND)
    assert quiet.sndr_db - loud.sndr_db == pytest.approx(6.02, abs=0.05)


def test_second_harmonic():
    samples = 16384
    tone = coherent_tone(2e3, RATE, samples)
    t = np.arange(samples) / RATE
    codes = 500 + 200 * np.sin(2 * np.pi * tone * t) + 2 * np.cos(4 * np.pi * tone * t)
    codes += np.random.default_rng(3).normal(0, 0.01, samples)
    result = measure(codes, RATE, BAND)
    assert result.hd2_dbc == pytest.approx(20 * math.log10(2 / 200), abs=0.05)
    assert result.hd3_dbc < -100
    assert result.sndr_db == pytest.approx(-20 * math.log10(2 / 200), abs=0.1)


def test_third_harmonic_is_not_second():
    samples = 16384
    tone = coherent_tone(2e3, RATE, samples)
    t = np.arange(samples) / RATE
    codes = 500 + 200 * np.sin(2 * np.pi * tone * t) + 0.2 * np.sin(6 * np.pi * tone * t)
    codes += np.random.default_rng(4).normal(0, 0.01, samples)
    result = measure(codes, RATE, BAND)
    assert result.hd3_dbc == pytest.approx(-60, abs=0.05)
    assert result.hd2_dbc < -100


def test_offset_count_every_256_samples():
    samples = 16384
    period = 256
    tone = coherent_tone(2e3, RATE, samples)
    rng = np.random.default_rng(5)
    clean = sine(samples, 200.0, tone) + rng.normal(0, 1.0, samples)
    offset = clean.copy()
    offset[::period] += 16

    # Lines at 3.9 and 7.8 kHz, each a cosine of amplitude 2a/P
    before = measure(clean, RATE, BAND)
    after = measure(offset, RATE, BAND)
    lines = [k for k in range(1, period) if k * RATE / period <= BAND]
    assert len(lines) == 2
    added = len(lines) * 2 * 16 ** 2 / period ** 2
    signal = 200.0 ** 2 / 2
    predicted = 10 * math.log10(signal / (signal / 10 ** (before.sndr_db / 10) + added))
    assert before.sndr_db - after.sndr_db > 2
    assert after.sndr_db == pytest.approx(predicted, abs=0.3)


def test_scale_does_not_matter():
    samples = 16384
    tone = coherent_tone(2e3, RATE, samples)
    codes = sine(samples, 100.0, tone) + np.random.default_rng(6).normal(0, 1.0, samples)
    assert measure(-3 * codes, RATE, BAND).sndr_db == pytest.approx(measure(codes, RATE, BAND).sndr_db)


@pytest.mark.parametrize("codes", [
    None,
    [],
    np.ones(16384),
    np.arange(1000.0),
    np.zeros((2, 8192)),
    ["12", "x"] * 4096,
    np.r_[np.arange(16383.0), np.nan],
])
def test_bad_records_raise(codes):
    with pytest.raises(ValueError):
        measure(codes, RATE, BAND)


def test_tone_outside_band_raises():
    samples = 16384
    codes = sine(samples, 100.0, 20e3) + np.random.default_rng(1).normal(0, 1.0, samples)
    with pytest.raises(ValueError):
        measure(codes, RATE, BAND, tone=20e3)


def test_coherent_tone_is_odd_cycles():
    tone = coherent_tone(2e3, RATE, 16384)
    cycles = tone * 16384 / RATE
    assert cycles == pytest.approx(round(cycles))
    assert round(cycles) % 2 == 1
    assert abs(tone - 2e3) < RATE / 16384
