# ============================================================================
# vco.py                    V-to-f harmonics from a cubic fit
# ============================================================================
import math
import re

import numpy as np

WINDOW = [f"f_w{index}_mhz" for index in range(9)]
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def harmonics(vin, f, center=0.8, amplitude=0.15):
    """HD2 and HD3 (dBc) of a sine of the given amplitude through a cubic fit of f(vin)."""
    vin = np.asarray(vin, dtype=float)
    f = np.asarray(f, dtype=float)
    if vin.shape != f.shape or vin.size < 4 or not np.all(np.isfinite(f)):
        raise ValueError("need four or more finite points of equal count")
    a0, a1, a2, a3 = np.polynomial.polynomial.polyfit(vin - center, f, 3)
    fundamental = a1 * amplitude + 0.75 * a3 * amplitude ** 3
    second = a2 * amplitude ** 2 / 2
    third = a3 * amplitude ** 3 / 4
    if fundamental == 0:
        raise ValueError("flat curve has no fundamental")

    def dbc(harmonic):
        return 20 * math.log10(max(abs(harmonic), 1e-300) / abs(fundamental))

    return dbc(second), dbc(third)


def window_points(text, center=0.8, amplitude=0.15):
    """Input voltages and window frequencies parsed from 'name = number' lines.

    Raises on a missing, repeated or unreadable value.
    """
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in WINDOW:
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{name} is not a number: {value}") from None
        if not math.isfinite(number) or number <= 0:
            raise ValueError(f"{name} is not a frequency: {value}")
        found[name] = number
    missing = [name for name in WINDOW if name not in found]
    if missing:
        raise ValueError(f"missing {', '.join(missing)}")
    step = 2 * amplitude / (len(WINDOW) - 1)
    vin = [center - amplitude + step * index for index in range(len(WINDOW))]
    return vin, [found[name] for name in WINDOW]
