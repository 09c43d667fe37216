# ============================================================================
# test_agreement.py         Model codes against transistor codes
# ============================================================================
import math

import numpy as np
import pytest

from filca import agreement

EDGES = 3.6e-6 + 1e-6 * np.arange(8)


def test_matching_by_edge_time():
    model = np.arange(11) * 10
    picked = agreement.matched(EDGES, np.zeros(8, int), model, 0.6e-6, 1e-6)
    assert list(picked) == [30, 40, 50, 60, 70, 80, 90, 100]


def test_matching_refuses_stray_edges():
    with pytest.raises(ValueError):
        agreement.matched(EDGES + 0.3e-6, np.zeros(8, int), np.arange(11), 0.6e-6, 1e-6)
    with pytest.raises(ValueError):
        agreement.matched(EDGES, np.zeros(8, int), np.arange(8), 0.6e-6, 1e-6)
    with pytest.raises(ValueError):
        agreement.matched(EDGES, np.zeros(7, int), np.arange(11), 0.6e-6, 1e-6)


def test_rms_and_worst():
    circuit = np.array([100, 200, 300, 400])
    rms, worst, difference = agreement.code_rms(circuit, circuit + np.array([3, -4, 0, 0]))
    assert rms == pytest.approx(math.sqrt((9 + 16) / 4))
    assert worst == 4
    assert list(difference) == [3, -4, 0, 0]


def test_rms_wraps_modulo_2048():
    rms, worst, _ = agreement.code_rms([2047, 1], [1, 2047])
    assert rms == pytest.approx(2)
    assert worst == 2


def test_rms_refusals():
    with pytest.raises(ValueError):
        agreement.code_rms([], [])
    with pytest.raises(ValueError):
        agreement.code_rms([1, 2], [1])
    with pytest.raises(ValueError):
        agreement.code_rms([1, math.nan], [1, 2])


def bench(name):
    import importlib.util
    import sys
    from pathlib import Path

    root = Path(__file__).resolve().parent.parent
    sys.path.insert(0, str(root / "benches"))
    spec = importlib.util.spec_from_file_location(f"bench_{name}", root / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_ramp_timing_from_the_deck():
    module = bench("agreement")
    times, volts, release = module.ramp_timing(module.RAMP_DECK.read_text())
    assert times == pytest.approx([0, 2.1e-6, 10.1e-6, 10.7e-6])
    assert volts == pytest.approx([0.5, 0.5, 1.1, 1.1])
    assert release == pytest.approx(0.4e-6)
    with pytest.raises(SystemExit):
        module.ramp_timing(module.RAMP_DECK.read_text().replace("pwl(0 0.5", "pwl(0 0.6"))


def test_ramp_deck_inlines_every_relative_include():
    module = bench("agreement")
    text = module.ramp_deck("/h.spice", "/n.spice", 1.8)
    includes = [line for line in text.splitlines() if line.lower().startswith(".include")]
    assert includes == [".include /h.spice", ".include /n.spice"]
    assert ".subckt filca " in text and ".subckt filca_ring " in text and ".subckt bench_driver " in text
    assert "$ROOT" not in text


def test_table_deck_has_every_input_once():
    module = bench("model_runs")
    for inputs in (module.SINE_INPUTS, module.RAMP_INPUTS):
        text = module.table_deck("/h.spice", "/n.spice", 1.8, inputs)
        for index, value in enumerate(inputs):
            assert text.count(f"echo f_t{index:02d}_mhz") == 1
            assert f"alter vsrc dc = {value:g}\n" in text
        assert text.count("echo vr_mid_v") == 1
        assert inputs == sorted(inputs)
        assert inputs[0] == 0.5 and inputs[-1] == 1.1
    with pytest.raises(ValueError):
        module.table_deck("/h.spice", "/n.spice", 1.8, [0.5, 0.6])


def test_carried_period_stays_above_the_true_one():
    module = bench("model_runs")
    assert module.period_scale(0.5, 0.65) == 0.5
    assert module.period_scale(0.95, 1.1) == 0.75
    assert module.period_scale(0.65, 0.6875) == 1.0
    text = module.table_deck("/h.spice", "/n.spice", 1.8, module.SINE_INPUTS)
    assert text.count("let period = 0.5 * $period") == 1
    assert text.count("let period = 0.75 * $period") == 1
