# ============================================================================
# spice.py                  Corner headers and ngspice runs for sizing
# ============================================================================
"""Run ngspice decks at the project's corners for the sizing sweeps.

The header repeats the model sections that signoff loads for the same corner,
so a table swept here describes the devices that the benches simulate.
"""

import os
import subprocess
import tempfile
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
CORNERS = {
    "tt":      {"process": "tt", "vdd": 1.80, "temp": 27,  "rescap": "nom"},
    "ss_cold": {"process": "ss", "vdd": 1.50, "temp": -20, "rescap": "high"},
    "ff_hot":  {"process": "ff", "vdd": 1.95, "temp": 85,  "rescap": "low"},
}

RESCAP_FILE = {"nom": "typical", "high": "high", "low": "low"}


def header(corner, seed=1):
    """Model lines, temperature and vdd parameter of one corner."""
    c = CORNERS[corner]
    rc = c["rescap"]
    pair = f"res_{RESCAP_FILE[rc]}__cap_{RESCAP_FILE[rc]}"
    lines = [
        f"* {corner}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {KIT}/continuous/parameters_fet_{c['process']}.spice",
        f".include {KIT}/continuous/parameters_res_{rc}.spice",
        f".include {KIT}/continuous/parameters_cap_{rc}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {KIT}/continuous/models_{part}.spice")
    lines += [
        f".include {KIT}/corners/{c['process']}.spice",
        f".include {KIT}/corners/{c['process']}/specialized_cells.spice",
        f".include {KIT}/rescap/{pair}.spice",
        f".include {KIT}/rescap/{pair}__lin.spice",
        f".option seed={seed}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run(deck, corner, workdir=None, timeout=1800):
    """Run a deck body (title line first) at a corner and return its stdout.

    The deck's .control block should print what the caller parses. A failed
    run raises, because a sizing table must never be built from a void run.
    """
    title, _, body = deck.partition("\n")
    text = title + "\n" + header(corner) + body
    workdir = Path(workdir or tempfile.mkdtemp(prefix="filca_sizing_"))
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    path = workdir / "deck.sp"
    path.write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", str(path)], cwd=workdir, capture_output=True, text=True, timeout=timeout
    )
    if result.returncode != 0 or "Error" in result.stdout or "error:" in result.stderr.lower():
        raise RuntimeError(f"ngspice failed at {corner} in {workdir}:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
    return result.stdout


def values(stdout, names):
    """Parse 'name = number' lines for the given names, failing on any missing one."""
    found = {}
    for line in stdout.splitlines():
        parts = line.replace("=", " = ").split()
        if len(parts) >= 3 and parts[1] == "=" and parts[0] in names:
            found[parts[0]] = float(parts[2])
    missing = [n for n in names if n not in found]
    if missing:
        raise RuntimeError(f"ngspice output lacks {missing}")
    return found


def junctions(w, fingers=1):
    """Drain and source areas and perimeters (um, um2) of a device of total width w.

    The diffusion beyond the gate is 0.29 um, the kit's contacted minimum.
    """
    ext = 0.29
    wf = w / fingers
    area = round(wf * ext, 4)
    perim = round(2 * (wf + ext), 4)
    return area, perim
