# ============================================================================
# raw.py                    ngspice binary raw file reader
# ============================================================================
from pathlib import Path

import numpy as np


def read(path):
    """Return {vector name: numpy array} of a real, binary ngspice raw file.

    Raises on a missing file, a complex or ASCII plot, or a short data block,
    so a truncated run never reads as a shorter one.
    """
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: no binary section")
    header = data[:marker].decode("latin-1").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 2 and parts[0].isdigit():
                name = parts[1].lower()
                if name.startswith("v(") and name.endswith(")"):
                    name = name[2:-1]
                names.append(name)
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    if "complex" in fields.get("flags", ""):
        raise ValueError(f"{path}: complex data is not read here")
    count = int(fields["no. variables"])
    points = int(fields["no. points"])
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} names for {count} variables")
    body = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if body.size < count * points:
        raise ValueError(f"{path}: {body.size} values, {count * points} expected")
    table = body[: count * points].reshape(points, count)
    return {name: table[:, i].copy() for i, name in enumerate(names)}
