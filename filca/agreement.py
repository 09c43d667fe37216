# ============================================================================
# agreement.py              Model codes against transistor codes
# ============================================================================
import numpy as np

from filca.ramp import wrap


def matched(register_times, transistor_codes, model_codes, first_edge, period, tolerance=50e-9):
    """Model code for each transistor register instant.

    The model's codes are those of the falling CLK edges first_edge + k
    period. An instant that falls between model edges, or beyond the last,
    is refused.
    """
    register_times = np.asarray(register_times, dtype=float)
    transistor_codes = np.asarray(transistor_codes)
    model_codes = np.asarray(model_codes)
    if register_times.shape != transistor_codes.shape or register_times.size == 0:
        raise ValueError("register instants and transistor codes must be equal, non-empty arrays")
    position = (register_times - first_edge) / period
    index = np.rint(position).astype(int)
    if np.any(np.abs(position - index) * period > tolerance):
        raise ValueError("a transistor register instant matches no model edge")
    if index.min() < 0 or index.max() >= model_codes.size:
        raise ValueError("a transistor register instant lies outside the model's record")
    return model_codes[index]


def code_rms(transistor_codes, model_codes):
    """rms and largest magnitude (LSB) of the code difference, modulo 2048."""
    transistor_codes = np.asarray(transistor_codes, dtype=float)
    model_codes = np.asarray(model_codes, dtype=float)
    if transistor_codes.shape != model_codes.shape or transistor_codes.size == 0:
        raise ValueError("code records must be equal, non-empty arrays")
    if not (np.all(np.isfinite(transistor_codes)) and np.all(np.isfinite(model_codes))):
        raise ValueError("a code is not finite")
    difference = wrap(model_codes - transistor_codes)
    return float(np.sqrt(np.mean(difference ** 2))), float(np.max(np.abs(difference))), difference
