# ============================================================================
# test_vco.py               V-to-f harmonic fit and parser
# ============================================================================
import math

import pytest

from filca.vco import harmonics, sndr_estimate, window_points

VIN = [0.65 + 0.0375 * index for index in range(9)]


def cubic(a0, a1, a2, a3):
    return [a0 + a1 * (v - 0.8) + a2 * (v - 0.8) ** 2 + a3 * (v - 0.8) ** 3 for v in VIN]


def log(values):
    return "\n".join(f"f_w{index}_mhz = {value}" for index, value in enumerate(values))


def test_known_cubic():
    hd2, hd3 = harmonics(VIN, cubic(40, 100, 20, 50))
    fundamental = 100 * 0.15 + 0.75 * 50 * 0.15 ** 3
    assert hd2 == pytest.approx(20 * math.log10(20 * 0.15 ** 2 / 2 / fundamental), abs=1e-6)
    assert hd3 == pytest.approx(20 * math.log10(50 * 0.15 ** 3 / 4 / fundamental), abs=1e-6)


def test_doubling_a2_adds_6_db():
    single, _ = harmonics(VIN, cubic(40, 100, 10, 5))
    double, _ = harmonics(VIN, cubic(40, 100, 20, 5))
    assert double - single == pytest.approx(6.02, abs=0.01)


def test_compressive_and_expansive_give_equal_hd2():
    down, _ = harmonics(VIN, cubic(40, 100, -10, 0))
    up, _ = harmonics(VIN, cubic(40, 100, 10, 0))
    assert down == pytest.approx(up)


def test_parser_round_trip():
    values = cubic(40, 100, 20, 50)
    vin, frequency = window_points("f_min_mhz = 5\n" + log(values))
    assert vin == pytest.approx(VIN)
    assert frequency == pytest.approx(values)


def test_missing_value_raises():
    with pytest.raises(ValueError):
        window_points(log(cubic(40, 100, 0, 0)[:8]))


@pytest.mark.parametrize("garbage", ["nan", "12.3.4", "-5", "abc"])
def test_garbled_value_raises(garbage):
    text = log(cubic(40, 100, 0, 0)).replace("f_w4_mhz = 40.0", f"f_w4_mhz = {garbage}")
    assert f"f_w4_mhz = {garbage}" in text
    with pytest.raises(ValueError):
        window_points(text)


def test_straight_line_is_quantisation_limited():
    assert sndr_estimate(VIN, cubic(40, 150, 0, 0)) > 90


@pytest.mark.parametrize("a2,a3", [(20, 0), (0, 50), (20, 50)])
def test_sndr_follows_the_harmonics(a2, a3):
    hd2, hd3 = harmonics(VIN, cubic(40, 150, a2, a3))
    distortion = 10 * math.log10(10 ** (hd2 / 10) + 10 ** (hd3 / 10))
    assert sndr_estimate(VIN, cubic(40, 150, a2, a3)) == pytest.approx(-distortion, abs=0.2)
