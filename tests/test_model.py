# ============================================================================
# test_model.py             Behavioural model against known answers
# ============================================================================
import numpy as np
import pytest

from filca import model

FLAT_TAU = [1e-9] * 8
SAMPLE = 1e-6


def flat(frequency, tau=FLAT_TAU, kappa=0.0, noise=0.0, aperture=0.0):
    return model.CornerModel([0.0, 2.0], [frequency, frequency], tau, aperture, aperture, kappa, noise)


def test_constant_frequency_gives_a_constant_code(tmp_path):
    result = model.run(flat(50e6), model.Sine(0.8, 0.0, 1e3), 40, 1, tmp_path)
    assert list(result.codes[:3]) == [0, 0, 0]
    assert np.all(result.codes[3:] == 800)
    assert np.all(result.restart == 0)
    assert np.allclose(np.diff(result.phase[2:]), 800.0)


def test_release_in_the_low_phase_delays_the_first_code(tmp_path):
    result = model.run(flat(20e6), model.Sine(0.8, 0.0, 1e3), 12, 1, tmp_path, release=0.9e-6)
    assert list(result.codes[:4]) == [0, 0, 0, 0]
    assert np.all(result.codes[4:] == 320)


def test_edges_in_flight_are_corrected(tmp_path):
    # tau of 0.4 half periods leaves an edge in flight at many samples
    tau = [0.4 / (2 * 37.3e6)] * 8
    result = model.run(flat(37.3e6, tau=tau), model.Sine(0.8, 0.0, 1e3), 200, 3, tmp_path)
    assert np.all(np.abs(result.codes[3:] - np.diff(result.phase)[2:]) < 1.0)


def test_frequency_ramp_gives_its_integral(tmp_path):
    # f = 100 MHz/V x VIN, VIN from 0.1 to 1.0 V over 0 to 20 us
    table = model.CornerModel([0.0, 2.0], [0.0, 200e6], FLAT_TAU, 0.0, 0.0, 0.0, 0.0)
    ramp = model.Pwl([0.0, 20e-6], [0.1, 1.0])
    result = model.run(table, ramp, 20, 1, tmp_path)
    rises = 0.1e-6 + SAMPLE * np.arange(20)
    frequency = lambda t: 1e8 * (0.1 + 0.9 * t / 20e-6)
    expected = 16 * 0.5 * (frequency(rises[:-1]) + frequency(rises[1:])) * SAMPLE
    assert np.allclose(np.diff(result.phase)[1:], expected[1:], atol=1e-3)
    assert np.all(np.abs(result.codes[3:] - expected[2:]) < 1.0)
    assert result.codes[10] == pytest.approx(16 * 1e8 * (0.1 + 0.9 * 9.6e-6 / 20e-6) * SAMPLE, abs=1.0)


def test_a_seed_repeats_and_another_differs(tmp_path):
    noisy = flat(30e6, kappa=2e-7, noise=1e-6)
    noisy.table_f = [0.0, 120e6]
    first = model.run(noisy, model.Sine(0.5, 0.2, 20e3), 300, 7, tmp_path / "a")
    again = model.run(noisy, model.Sine(0.5, 0.2, 20e3), 300, 7, tmp_path / "b")
    other = model.run(noisy, model.Sine(0.5, 0.2, 20e3), 300, 8, tmp_path / "c")
    assert np.array_equal(first.codes, again.codes)
    assert np.array_equal(first.phase, again.phase)
    assert not np.array_equal(first.phase, other.phase)


def test_jitter_spreads_the_phase_by_kappa(tmp_path):
    # sigma of the timing after 1 us is 1 ns, 0.8 fine steps at 50 MHz
    result = model.run(flat(50e6, kappa=1e-6), model.Sine(0.8, 0.0, 1e3), 3000, 5, tmp_path)
    spread = np.std(np.diff(result.phase[2:]))
    assert spread == pytest.approx(16 * 50e6 * 1e-6 * np.sqrt(SAMPLE), rel=0.08)


def test_input_noise_follows_its_one_sided_density(tmp_path):
    # 100 MHz/V and 1 uV/sqrt(Hz) give 16 x 1e8 x 1e-6 x sqrt(T / 2) fine steps
    slope = model.CornerModel([0.0, 2.0], [0.0, 200e6], FLAT_TAU, 0.0, 0.0, 0.0, 1e-6)
    result = model.run(slope, model.Sine(0.5, 0.0, 1e3), 3000, 5, tmp_path)
    spread = np.std(np.diff(result.phase[2:]))
    assert spread == pytest.approx(16 * 1e8 * 1e-6 * np.sqrt(SAMPLE / 2), rel=0.08)


def test_stall_stops_the_ring_and_the_watchdog_restarts_it(tmp_path):
    result = model.run(flat(20e6), model.Sine(0.8, 0.0, 1e3), 20, 1, tmp_path,
                       extra={"stall_time": 6.3e-6})
    assert np.all(result.codes[3:6] == 320)
    assert result.restart.sum() == 1
    first = int(np.argmax(result.restart))
    assert np.all(result.codes[first:first + 3] == 0)
    assert np.all(result.codes[first + 3:] == 320)


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
def test_clock_gap_spans_the_gap_and_wraps(tmp_path):
    # 34.2 MHz gives 547.2 LSB a sample; three missing periods make the
    # first difference span 4 us, 2188.8 LSB, which wraps to 140 or 141
    result = model.run(flat(34.2e6), model.Sine(0.8, 0.0, 1e3), 16, 1, tmp_path, clock_gap=(7, 3))
    assert set(result.codes[3:8]) <= {547, 548}
    assert result.codes[8] in (140, 141)
    assert set(result.codes[9:]) <= {547, 548}
    assert np.all(result.restart == 0)


def test_garbled_output_fails(tmp_path):
    good = "sample 0 3.5 0 0\nsample 1 563.5 0 0\nend 2\n"
    path = tmp_path / "samples.txt"
    path.write_text(good)
    assert list(model.read_output(path, 2).phase) == [3.5, 563.5]
    for text in ("sample 0 3.5 0 0\nsample 1 56x.5 0 0\nend 2\n",
                 "sample 0 3.5 0 0\nsample 1 563.5 0 0\n",
                 "sample 0 3.5 0 0\nsample 2 563.5 0 0\nend 2\n",
                 "sample 0 3.5 0 0\nsample 1 563.5 4096 0\nend 2\n",
                 good + "sample 2 1.0 0 0\n",
                 ""):
        path.write_text(text)
        with pytest.raises(model.ModelError):
            model.read_output(path, 2)
    with pytest.raises(model.ModelError):
        model.read_output(tmp_path / "missing.txt", 2)


def test_a_garbled_parameter_file_stops_the_binary(tmp_path):
    model.build()
    (tmp_path / "model.txt").write_text("table 2\n0 1e6\n1 x\n")
    (tmp_path / "stimulus.txt").write_text("sine 0.8 0 1000\n")
    done = model.subprocess.run([str(model.BINARY), "+verilator+quiet", f"+model={tmp_path / 'model.txt'}",
                                 f"+stimulus={tmp_path / 'stimulus.txt'}", "+samples=4", "+release=4e-7",
                                 f"+out={tmp_path / 'samples.txt'}"], capture_output=True, text=True)
    assert done.returncode != 0
    with pytest.raises(model.ModelError):
        model.read_output(tmp_path / "samples.txt", 4)


def test_bad_parameters_are_refused():
    with pytest.raises(ValueError):
        model.parameter_text(model.CornerModel([1.0, 0.5], [1e6, 2e6], FLAT_TAU, 0, 0, 0, 0), 1)
    with pytest.raises(ValueError):
        model.parameter_text(model.CornerModel([0.5, 1.0], [1e6, 2e6], [1e-9] * 7, 0, 0, 0, 0), 1)
    with pytest.raises(ValueError):
        model.parameter_text(flat(1e6, noise=float("nan")), 1)
    with pytest.raises(ValueError):
        model.stimulus_text(model.Pwl([0.0, 0.0], [0.5, 0.6]))


def test_input_lag_trails_a_step_by_its_time_constant(tmp_path):
    # 100 MHz/V and a 0.1 V step leave 16 x 1e8 x 0.1 x lag fine steps behind
    step = model.Pwl([0.0, 5.0e-6, 5.01e-6], [0.5, 0.5, 0.6])
    table = model.CornerModel([0.0, 2.0], [0.0, 200e6], FLAT_TAU, 0.0, 0.0, 0.0, 0.0)
    prompt = model.run(table, step, 12, 1, tmp_path / "none")
    for lag in (50e-9, 100e-9):
        table.input_lag = lag
        late = model.run(table, step, 12, 1, tmp_path / f"lag{lag:g}")
        assert np.allclose(late.phase[:5], prompt.phase[:5], atol=1e-6)
        assert np.allclose(prompt.phase[7:] - late.phase[7:], 16 * 1e8 * 0.1 * lag, rtol=2e-3)


def test_input_lag_delays_a_ramp(tmp_path):
    # a lag on a ramp is a delay once settled, which lowers each code by 16 k s lag T
    table = model.CornerModel([0.0, 2.0], [0.0, 200e6], FLAT_TAU, 0.0, 0.0, 0.0, 0.0, input_lag=80e-9)
    ramp = model.Pwl([0.0, 20e-6], [0.1, 1.0])
    late = model.run(table, ramp, 20, 1, tmp_path)
    table.input_lag = 0.0
    prompt = model.run(table, ramp, 20, 1, tmp_path / "none")
    drop = 16 * 1e8 * (0.9 / 20e-6) * 80e-9 * SAMPLE
    assert np.allclose(np.diff(prompt.phase)[2:] - np.diff(late.phase)[2:], drop, rtol=1e-3)


def test_a_negative_input_lag_is_refused():
    table = model.CornerModel([0.0, 2.0], [0.0, 200e6], FLAT_TAU, 0.0, 0.0, 0.0, 0.0, input_lag=-1e-9)
    with pytest.raises(ValueError):
        model.parameter_text(table, 1)
