# ============================================================================
# agreement.py              Model against transistors on the ramp, tt
# ============================================================================
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from filca import agreement, ramp, raw  # noqa: E402
from filca.deck import run  # noqa: E402
from model_runs import RAMP_INPUTS, corner_model  # noqa: E402

RAMP_DECK = ROOT / "benches" / "ramp.sp"
READ_DELAY = 50e-9          # after the falling CLK edge, as the ramp bench reads DOUT
FIRST_EDGE = 0.6e-6         # the model's first falling CLK edge
PERIOD = 1e-6
SAMPLES = 8
SUFFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
INCLUDE = re.compile(r'^\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE | re.MULTILINE)


def number(text):
    match = re.fullmatch(r"([-+0-9.e]+)([munp]?)", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def ramp_timing(text):
    """Input corners (s, V) and the RST_N release (s), read from the ramp deck."""
    times = re.search(r"^\.param\s+tstart=(\S+)\s+tstop=(\S+)\s+tend=(\S+)\s*$", text, re.MULTILINE)
    source = re.search(r"^vin\s+src\s+0\s+pwl\(0 ([\d.]+) \{tstart\} \1 \{tstop\} ([\d.]+) \{tend\} \2\)\s*$",
                       text, re.MULTILINE)
    release = re.search(r"^vrst\s+rstraw\s+0\s+pwl\(0 0 (\S+) 0 \S+ \{vdd\}\)\s*$", text, re.MULTILINE)
    if not (times and source and release):
        raise SystemExit("agreement: the ramp deck's input or reset lines have an unknown form")
    start, stop, end = (number(value) for value in times.groups())
    low, high = float(source.group(1)), float(source.group(2))
    return [0.0, start, stop, end], [low, low, high, high], number(release.group(1))


def inline(path):
    """A deck or netlist with every relative .include replaced by the file's own text."""
    def expand(match):
        target = Path(match.group(1))
        return inline(target if target.is_absolute() else ROOT / target)
    return INCLUDE.sub(expand, Path(path).read_text())


def ramp_deck(header, netlist, vdd):
    """The ramp bench's deck behind the corner's header and cell netlist."""
    text = inline(RAMP_DECK).replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n.param vdd={vdd}\n{body}"


def transistor_codes(folder, vdd):
    """Register instants and codes of the transistor ramp, eight from the first non-zero."""
    data = raw.read(folder / "ramp.raw")
    time = data["time"]
    registers = ramp.crossings(time, data["clk"], vdd / 2, -1)
    registers = registers[registers + READ_DELAY < time[-1]]
    codes = np.rint(ramp.sample_at(time, data["code"], registers + READ_DELAY)).astype(int)
    valid = np.nonzero(codes != 0)[0]
    if valid.size == 0:
        raise SystemExit("agreement: the transistor DOUT never left zero")
    registers, codes = registers[valid[0]:], codes[valid[0]:]
    if codes.size < SAMPLES:
        raise SystemExit(f"agreement: {codes.size} transistor codes, {SAMPLES} needed")
    return registers[:SAMPLES], codes[:SAMPLES]


def main():
    from filca.model import Pwl, run as model_run

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    times, volts, release = ramp_timing(RAMP_DECK.read_text())

    # Whole circuit on transistors
    began = time.time()
    run(folder, "ramp", ramp_deck(header, netlist, vdd))
    if not (folder / "ramp.raw").exists():
        raise SystemExit("agreement: the ramp wrote no waveforms")
    registers, codes = transistor_codes(folder, vdd)
    circuit = time.time() - began

    # Model on the same ramp, from its own block runs
    model, _ = corner_model(folder, RAMP_INPUTS)
    edges = int(np.ceil((registers[-1] - FIRST_EDGE) / PERIOD)) + 1
    result = model_run(model, Pwl(times, volts), edges, seed, folder / "model", release=release)
    predicted = agreement.matched(registers, codes, result.codes, FIRST_EDGE, PERIOD)
    rms, worst, difference = agreement.code_rms(codes, predicted)

    print(f"transistor ramp {circuit:.0f} s, block runs and model {time.time() - began - circuit:.0f} s")
    print("edge (us)  " + " ".join(f"{t * 1e6:6.2f}" for t in registers))
    print("circuit    " + " ".join(f"{c:6d}" for c in codes))
    print("model      " + " ".join(f"{c:6d}" for c in predicted))
    print("difference " + " ".join(f"{d:+6.0f}" for d in difference))
    print(f"code_worst_lsb = {worst:.0f}")
    print(f"code_rms_lsb = {rms:.3f}")
    print(f"input_lag_ns = {model.input_lag * 1e9:.3f}")


if __name__ == "__main__":
    main()
