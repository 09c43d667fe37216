# ============================================================================
# test_ramp.py              Ramp measurement against known answers
# ============================================================================
import numpy as np
import pytest

from filca import ramp, raw

STAGES = 8


def synthetic_ring(frequency, stop, step=5e-12):
    """Eight differential stage waveforms of a ring at a frequency law f(t)."""
    time = np.arange(0.0, stop, step)
    cycles = np.cumsum(frequency(time)) * step
    stages = [np.sin(2 * np.pi * cycles - np.pi * k / STAGES) for k in range(STAGES)]
    return time, stages, cycles


def test_phase_follows_a_known_chirp():
    law = lambda t: 20e6 + 4e12 * t
    time, stages, cycles = synthetic_ring(law, 5e-6)
    events = ramp.ring_phase(time, stages)
    instants = np.array([1e-6, 2e-6, 3e-6, 4e-6])
    phase = ramp.phase_at(events, instants)
    true_steps = np.interp(instants, time, cycles) * 2 * STAGES
    advance = np.diff(phase)
    assert np.allclose(advance, np.diff(true_steps), atol=0.1)
    assert advance[0] == pytest.approx(16 * (20e6 * 1e-6 + 2e12 * (4e-12 - 1e-12)), abs=0.2)


def test_doubled_frequency_doubles_the_code():
    time, stages, _ = synthetic_ring(lambda t: 30e6 + 0 * t, 3e-6)
    time2, stages2, _ = synthetic_ring(lambda t: 60e6 + 0 * t, 3e-6)
    instants = np.array([1e-6, 2e-6])
    one = np.diff(ramp.phase_at(ramp.ring_phase(time, stages), instants))[0]
    two = np.diff(ramp.phase_at(ramp.ring_phase(time2, stages2), instants))[0]
    assert one == pytest.approx(480, abs=0.1)
    assert two == pytest.approx(960, abs=0.1)


def test_rising_and_falling_edges_are_told_apart():
    time = np.linspace(0, 1e-6, 10001)
    square = np.where((time > 0.2e-6) & (time < 0.7e-6), 1.0, 0.0)
    rising = ramp.crossings(time, square, 0.5, +1)
    falling = ramp.crossings(time, square, 0.5, -1)
    assert rising == pytest.approx([0.2e-6], abs=2e-10)
    assert falling == pytest.approx([0.7e-6], abs=2e-10)


def test_one_coarse_step_is_an_error():
    true_codes = np.array([100.2, 300.7, 500.1, 700.9, 900.4, 1100.0, 1300.6, 1500.3])
    codes = np.round(true_codes)
    _, worst, coarse = ramp.code_errors(codes, true_codes)
    assert coarse == 0 and worst < 1
    codes[3] += 8
    _, worst, coarse = ramp.code_errors(codes, true_codes)
    assert coarse == 1
    assert worst == pytest.approx(8.1, abs=1e-9)


def test_wrap_counts_a_code_that_crossed_the_modulus():
    _, worst, coarse = ramp.code_errors([2], [2046.5])
    assert worst == pytest.approx(3.5)
    assert coarse == 0


@pytest.mark.parametrize("order", [(1.0, -3.0), (-3.0, 1.0)])
def test_worst_error_in_either_order(order):
    _, worst, _ = ramp.code_errors(np.zeros(2), -np.array(order))
    assert worst == 3.0


def test_complementary_outputs_judged_around_each_edge():
    time = np.linspace(0, 2e-6, 2001)
    separation = np.full_like(time, 1.8)
    assert ramp.complementary(time, separation, [0.5e-6, 1.5e-6], 5e-9, 0.9) == 0
    separation[(time > 1.499e-6) & (time < 1.501e-6)] = 0.0
    assert ramp.complementary(time, separation, [0.5e-6, 1.5e-6], 5e-9, 0.9) == 1


def test_codes_from_bits_lsb_first():
    bits = [np.array([1.0, 0.0]), np.array([0.0, 1.0]), np.array([1.0, 1.0])]
    assert list(ramp.bits_to_codes(bits, 0.5)) == [5, 6]


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        ramp.crossings([0, 1, 2], [0, np.nan, 1])
    with pytest.raises(ValueError):
        ramp.code_errors([], [])
    with pytest.raises(ValueError):
        ramp.phase_at(np.array([1.0, 2.0]), [3.0])


def test_raw_reader_round_trip_and_truncation(tmp_path):
    names = ["time", "d0"]
    table = np.array([[0.0, 1.0], [1e-9, -1.0], [2e-9, 1.0]])
    header = (
        "Title: test\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
        f"No. Variables: 2\nNo. Points: 3\nVariables:\n"
        + "".join(f"\t{i}\t{n}\tvoltage\n" for i, n in enumerate(names))
        + "Binary:\n"
    )
    good = tmp_path / "good.raw"
    good.write_bytes(header.encode() + table.astype("<f8").tobytes())
    data = raw.read(good)
    assert list(data["d0"]) == [1.0, -1.0, 1.0]
    short = tmp_path / "short.raw"
    short.write_bytes(header.encode() + table.astype("<f8").tobytes()[:-8])
    with pytest.raises(ValueError):
        raw.read(short)
    with pytest.raises(FileNotFoundError):
        raw.read(tmp_path / "missing.raw")


def test_hysteresis_ignores_wiggles_of_a_held_node():
    time = np.linspace(0, 1e-6, 10001)
    signal = np.where(time < 0.5e-6, 1e-4 * np.sin(2 * np.pi * 50e6 * time), np.sin(2 * np.pi * 5e6 * (time - 0.5e-6)))
    assert ramp.crossings(time, signal).size > 10
    kept = ramp.crossings(time, signal, hysteresis=0.02)
    assert kept.size == 5
    assert kept[1] == pytest.approx(0.6e-6, abs=1e-9)


def test_registered_codes_pair_each_code_with_its_own_samples():
    step = 1e-9
    time = np.arange(0.0, 4.2e-6, step)
    clk = np.where((time % 1e-6) < 0.5e-6, 1.8, 0.0)
    ckb = 1.8 - clk
    events = np.arange(0.0, 4.2e-6, 2e-9)
    code = np.zeros_like(time)
    code[time >= 2.5e-6 + 3e-9] = 500.0
    code[time >= 3.5e-6 + 3e-9] = 500.0
    registers, codes, true_codes = ramp.registered_codes(time, code, clk, ckb, events, 0.9, 8e-9)
    assert list(codes) == [500, 500]
    assert true_codes == pytest.approx([500.0, 500.0], abs=0.01)
    late = ramp.registered_codes(time, code, clk, ckb, events, 0.9, 1e-9)[1]
    assert list(late) == [500]
    with pytest.raises(ValueError):
        ramp.registered_codes(time, np.zeros_like(time), clk, ckb, events, 0.9, 8e-9)
