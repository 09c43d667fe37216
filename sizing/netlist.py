# ============================================================================
# netlist.py                Device sizes read back from SPICE files
# ============================================================================
import re
from pathlib import Path

PARAM = re.compile(r"(\w+)\s*=\s*([^\s]+)")


def _lines(path):
    """Logical lines with continuations joined and comments dropped."""
    out = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        elif line.strip():
            out.append(line.strip())
    return out


def device_sizes(path, subckt):
    """Map each kit device instance of a subcircuit to its numeric parameters.

    Raises when the subcircuit is absent, so a renamed cell cannot pass.
    """
    inside = False
    found = False
    devices = {}
    for line in _lines(path):
        low = line.lower()
        if low.startswith(".subckt"):
            inside = low.split()[1] == subckt.lower()
            found = found or inside
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if not inside or not low.startswith("x"):
            continue
        words = line.split()
        model = next((w for w in words if w.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        params = {}
        for key, value in PARAM.findall(line):
            try:
                params[key.lower()] = float(value)
            except ValueError:
                params[key.lower()] = value
        params["model"] = model
        devices[words[0].lower()] = params
    if not found:
        raise KeyError(f"{subckt} not found in {path}")
    return devices
