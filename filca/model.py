# ============================================================================
# model.py                  Behavioural model runs from Python
# ============================================================================
import math
import subprocess
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "filca_model"
GRAY_BITS = 8


@dataclass
class CornerModel:
    table_v: Sequence[float]       # VIN at the pin, V, increasing
    table_f: Sequence[float]       # ring frequency, Hz
    tau: Sequence[float]           # counter delay per toggling Gray bit, s
    aperture_count: float          # s
    aperture_phase: float          # s
    jitter_kappa: float            # s/sqrt(s), estimate
    noise_density: float           # V/sqrt(Hz), estimate
    input_lag: float = 0.0         # first-order lag of VIN before the table, s


@dataclass
class Sine:
    offset: float                  # V
    amplitude: float               # V
    frequency: float               # Hz


@dataclass
class Pwl:
    times: Sequence[float]         # s
    volts: Sequence[float]         # V


@dataclass
class Result:
    codes: np.ndarray              # DOUT at each falling CLK edge from 0.6 us
    phase: np.ndarray              # true ring phase at each rising CLK edge, fine steps
    restart: np.ndarray            # restart at each falling CLK edge


class ModelError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Files for the binary
# ----------------------------------------------------------------------------
def _finite(name, values):
    values = [float(v) for v in values]
    if not all(math.isfinite(v) for v in values):
        raise ValueError(f"{name} holds a value that is not finite")
    return values


def parameter_text(model, seed, extra=None):
    """The parameter file that the model reads through +model=."""
    volts = _finite("table_v", model.table_v)
    freqs = _finite("table_f", model.table_f)
    tau = _finite("tau", model.tau)
    if len(volts) != len(freqs) or len(volts) < 2:
        raise ValueError("table_v and table_f must be equal lists of two or more values")
    if any(b <= a for a, b in zip(volts, volts[1:])):
        raise ValueError("table_v must increase")
    if any(f < 0 for f in freqs):
        raise ValueError("table_f must not be negative")
    if len(tau) != GRAY_BITS or any(t < 0 for t in tau):
        raise ValueError("tau must hold eight delays, none negative")
    scalars = {
        "aperture_count": model.aperture_count,
        "aperture_phase": model.aperture_phase,
        "jitter_kappa": model.jitter_kappa,
        "noise_density": model.noise_density,
        "input_lag": model.input_lag,
    }
    scalars.update(extra or {})
    lines = [f"table {len(volts)}"]
    lines += [f"{v:.9e} {f:.9e}" for v, f in zip(volts, freqs)]
    lines.append("tau " + " ".join(f"{t:.9e}" for t in tau))
    for name, value in scalars.items():
        (value,) = _finite(name, [value])
        if value < 0:
            raise ValueError(f"{name} must not be negative")
        lines.append(f"{name} {value:.9e}")
    lines.append(f"seed {int(seed)}")
    return "\n".join(lines) + "\n"


def stimulus_text(stimulus):
    """The stimulus file that the model reads through +stimulus=."""
    if isinstance(stimulus, Sine):
        values = _finite("sine", [stimulus.offset, stimulus.amplitude, stimulus.frequency])
        return "sine " + " ".join(f"{v:.12e}" for v in values) + "\n"
    if isinstance(stimulus, Pwl):
        times = _finite("times", stimulus.times)
        volts = _finite("volts", stimulus.volts)
        if len(times) != len(volts) or not times:
            raise ValueError("a PWL needs equal, non-empty times and volts")
        if any(b <= a for a, b in zip(times, times[1:])):
            raise ValueError("PWL times must increase")
        lines = [f"pwl {len(times)}"] + [f"{t:.12e} {v:.12e}" for t, v in zip(times, volts)]
        return "\n".join(lines) + "\n"
    raise TypeError("stimulus must be a Sine or a Pwl")


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
def read_output(path, samples):
    """Codes, phases and restarts from the binary's output, which must be whole."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"the model wrote no output at {path}")
    codes, phase, restart = [], [], []
    ended = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if ended:
            raise ModelError(f"{path}:{number}: text after the end line")
        try:
            if fields[0] == "sample" and len(fields) == 5:
                index, value, code, flag = int(fields[1]), float(fields[2]), int(fields[3]), int(fields[4])
                if index != len(codes) or not math.isfinite(value) or not 0 <= code < 2048 or flag not in (0, 1):
                    raise ValueError
                codes.append(code)
                phase.append(value)
                restart.append(flag)
            elif fields[0] == "end" and len(fields) == 2 and int(fields[1]) == samples:
                ended = True
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise ModelError(f"{path}:{number}: garbled line {line!r}") from None
    if not ended or len(codes) != samples:
        raise ModelError(f"{path}: {len(codes)} of {samples} samples and no end line")
    return Result(np.array(codes, dtype=int), np.array(phase), np.array(restart, dtype=int))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
SOURCES = [ROOT / "model" / "filca_model.sv", ROOT / "model" / "filca_model_top.sv",
           ROOT / "rtl" / "filca_decoder.sv"]


def build(binary=BINARY):
    """Build the model binary through make if it is missing or older than its sources."""
    binary = Path(binary)
    if binary.is_file() and all(binary.stat().st_mtime >= s.stat().st_mtime for s in SOURCES):
        return
    done = subprocess.run(["make", "-C", str(ROOT), "model"], capture_output=True, text=True)
    if done.returncode != 0 or not Path(binary).is_file():
        raise ModelError("make model failed:\n" + done.stdout[-2000:] + done.stderr[-2000:])


def run(model, stimulus, samples, seed, workdir, release=0.4e-6, extra=None, binary=BINARY, clock_gap=None):
    """Run the model and the decoder for a number of sample periods.

    CLK rises at 0.1 us + k us and RST_N rises at release, as in the ramp
    bench. extra adds parameters of the model's own (stall_time, stall_phi_rate).
    clock_gap = (k, n) holds CLK low for n periods after its falling edge k.
    """
    samples = int(samples)
    if samples < 1:
        raise ValueError("samples must be at least one")
    if not release > 0:
        raise ValueError("RST_N must be released after time zero")
    build(binary)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    parameters = workdir / "model.txt"
    drive = workdir / "stimulus.txt"
    output = workdir / "samples.txt"
    parameters.write_text(parameter_text(model, seed, extra))
    drive.write_text(stimulus_text(stimulus))
    output.unlink(missing_ok=True)
    command = [str(binary), "+verilator+quiet", f"+model={parameters}", f"+stimulus={drive}",
               f"+samples={samples}", f"+release={release:.9e}", f"+out={output}"]
    if clock_gap is not None:
        after, periods = (int(value) for value in clock_gap)
        if after < 0 or periods < 1:
            raise ValueError("a clock gap needs an edge and at least one period")
        command += [f"+gap_after={after}", f"+gap_periods={periods}"]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"the model exited with {done.returncode}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return read_output(output, samples)
