# ============================================================================
# decoder_bench.py          Decoder bench cases around the model
# ============================================================================
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from filca import model  # noqa: E402

BINARY = ROOT / "build" / "decoder_bench" / "decoder_bench"
SEED = 11
MHZ = 1e6
US = 1e-6

# Estimates, as in the model
JITTER_KAPPA = 5e-9
NOISE_DENSITY = 50e-9

# Counter delays near the slow corner's at 120 MHz, bit 0 first
TAU_FAST = [1.9e-9, 2.1e-9, 2.1e-9, 2.2e-9, 2.2e-9, 2.3e-9, 2.9e-9, 3.0e-9]

# Shares of a half period that leave an edge in flight at many samples
FLIGHT_SHARE = [0.42, 0.42, 0.42, 0.42, 0.42, 0.42, 0.47, 0.47]

# DR-14, 110 PHI edges in 950 ns at tt with the ring stalled
PHI_STALL_RATE = 110 / 950e-9

COVER_BINS = ["settled_s0_low", "settled_s0_high"] + [f"flight_g{b}" for b in range(6)] + [
    "flight_g6_rise", "flight_g7_rise", "flight_g6_fall", "flight_g7_fall", "phase_wrap"]


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
def corner(low, high, tau, aperture_count=0.0, aperture_phase=0.0):
    """A linear V-to-f from low at 0 V to high at 1 V."""
    return model.CornerModel([0.0, 1.0], [low, high], tau, aperture_count, aperture_phase,
                             JITTER_KAPPA, NOISE_DENSITY)


def steady(frequency, tau=TAU_FAST, **apertures):
    return corner(frequency, frequency, tau, **apertures)


def shares(frequency, share):
    return [s / (2 * frequency) for s in share]


def cases():
    """Every run: name, group, model, stimulus, samples, plusargs and model extras."""
    still = model.Sine(0.5, 0.0, 1e3)
    runs = []

    # Range of frequencies
    runs.append(("range_ramp", "range", corner(2 * MHZ, 127 * MHZ, TAU_FAST),
                 model.Pwl([0.0, 2000 * US], [0.0, 1.0]), 2000, {}, {}))
    for f in (2.0, 3.7, 13.1, 41.9, 77.7, 119.9, 127.0):
        runs.append((f"steady_{f:g}MHz", "range", steady(f * MHZ), still, 200, {}, {}))

    # Reset released in both CLK phases, and pulses in the run
    runs.append(("release_high", "reset", steady(37.3 * MHZ), still, 60, {"release": 0.4 * US}, {}))
    runs.append(("release_low", "reset", steady(37.3 * MHZ), still, 100,
                 {"release": 0.9 * US, "assert1": 20.25 * US, "release1": 21.85 * US,
                  "assert2": 40.8 * US, "release2": 42.3 * US}, {}))

    # Edges in flight at both parities, end-stage events and the wrap
    for f in (23.3, 61.7, 97.1, 114.7):
        wobble = corner(0.95 * f * MHZ, 1.05 * f * MHZ, shares(1.05 * f * MHZ, FLIGHT_SHARE))
        runs.append((f"flight_{f:g}MHz", "flight", wobble, model.Sine(0.5, 0.45, 3.1e3), 3000, {}, {}))

    # Bubbles in the fine code and in the count
    for f in (47.9, 113.3):
        runs.append((f"bubbles_{f:g}MHz", "flight",
                     steady(f * MHZ, shares(f * MHZ, [0.35] * 8), aperture_count=1.0e-9, aperture_phase=0.4e-9),
                     still, 2000, {}, {}))

    # Stalled ring and the watchdog
    for f, stall in ((20.0, 6.3), (20.0, 6.95), (20.0, 7.11), (2.0, 7.11), (2.0, 7.7)):
        runs.append((f"stall_{f:g}MHz_{stall:g}us", "stall", steady(f * MHZ), still, 40,
                     {"stall_time": stall * US}, {"stall_time": stall * US}))
    runs.append(("stall_in_reset", "stall", steady(20 * MHZ), still, 40,
                 {"release": 12.9 * US, "stall_time": 3.0 * US}, {"stall_time": 3.0 * US}))

    # Stall with PHI toggling (DR-14), fast as at tt and slow
    for name, rate in (("phi_stall_tt", PHI_STALL_RATE), ("phi_stall_slow", 0.5 * MHZ)):
        runs.append((name, "phi_stall", steady(20 * MHZ), still, 40,
                     {"stall_time": 6.3 * US, "phi_toggling": None},
                     {"stall_time": 6.3 * US, "stall_phi_rate": rate}))

    # Above 127.5 MHz an advance reads as a stall
    runs.append(("overrange_127.8MHz", "overrange", steady(127.8 * MHZ), still, 60, {}, {}))
    return runs


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def build():
    done = subprocess.run(["make", "-C", str(ROOT), "decoder-bench"], capture_output=True, text=True)
    if done.returncode != 0 or not BINARY.is_file():
        raise BenchError("make decoder-bench failed:\n" + done.stdout[-3000:] + done.stderr[-3000:])


def run_case(workdir, name, corner_model, stimulus, samples, plusargs, extra, binary=BINARY):
    folder = Path(workdir) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.txt").write_text(model.parameter_text(corner_model, SEED, extra))
    (folder / "stimulus.txt").write_text(model.stimulus_text(stimulus))
    settings = {"release": 0.4 * US}
    settings.update(plusargs)
    command = [str(binary), "+verilator+quiet", f"+model={folder / 'model.txt'}",
               f"+stimulus={folder / 'stimulus.txt'}", f"+samples={samples}"]
    for key, value in settings.items():
        command.append(f"+{key}" if value is None else f"+{key}={value:.9e}")
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{name}: the bench exited with {done.returncode}\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return parse(name, done.stdout)


FIGURE = re.compile(r"^(cover )?(\w+) = (-?\d+)$")


def parse(name, text):
    """Figures of one run, which must end with the end line."""
    figures, cover, failed = {}, {}, []
    lines = text.splitlines()
    if "end" not in lines:
        raise BenchError(f"{name}: the bench printed no end line")
    for line in lines[:lines.index("end")]:
        if line.startswith("FAIL "):
            failed.append(line)
            continue
        found = FIGURE.match(line.strip())
        if not found:
            if line.startswith("- ") or not line.strip():
                continue
            raise BenchError(f"{name}: unparsed line {line!r}")
        (cover if found.group(1) else figures)[found.group(2)] = int(found.group(3))
    for key in ("checks", "failures", "restarts", "recovered", "overrange_restarts"):
        if key not in figures:
            raise BenchError(f"{name}: no {key} printed")
    if sorted(cover) != sorted(COVER_BINS):
        raise BenchError(f"{name}: coverage bins {sorted(cover)}")
    return figures, cover, failed


def judge(results):
    """Totals, and the checks that need whole runs or several runs."""
    checks = failures = 0
    missed = overrange = 0
    cover = dict.fromkeys(COVER_BINS, 0)
    notes = []

    for name, group, (figures, bins, failed) in results:
        checks += figures["checks"]
        failures += figures["failures"]
        notes += [f"{name}: {line}" for line in failed]
        if group == "flight":
            for key in COVER_BINS:
                cover[key] += bins[key]
        if group in ("range", "reset", "flight"):
            checks += 1
            if figures["restarts"] != 0:
                failures += 1
                notes.append(f"{name}: {figures['restarts']} restarts in a running ring")
        if group == "stall":
            checks += 1
            if figures["restarts"] < 1 or figures["recovered"] != figures["restarts"]:
                failures += 1
                notes.append(f"{name}: {figures['restarts']} restarts, {figures['recovered']} recovered")
        if group == "phi_stall":
            if figures.get("phi_stall_seen") != 1:
                raise BenchError(f"{name}: the stall was never reached")
            if figures.get("phi_stall_restarts", 0) == 0:
                missed += 1
                notes.append(f"{name}: no restart in the stall with PHI toggling (DR-14), listed miss")
        if group == "overrange":
            overrange += figures["overrange_restarts"]

    for key, hits in cover.items():
        checks += 1
        if hits == 0:
            failures += 1
            notes.append(f"coverage: no sample with {key}")
    return checks, failures, missed, overrange, cover, notes


def main():
    build()
    workdir = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="decoder_bench_")
    results = []
    for name, group, corner_model, stimulus, samples, plusargs, extra in cases():
        results.append((name, group, run_case(workdir, name, corner_model, stimulus, samples, plusargs, extra)))
        figures = results[-1][2][0]
        print(f"run {name}: checks {figures['checks']}, failures {figures['failures']}, "
              f"restarts {figures['restarts']}")
    checks, failures, missed, overrange, cover, notes = judge(results)
    for note in notes[:40]:
        print(note)
    print("coverage " + ", ".join(f"{key} {hits}" for key, hits in cover.items()))
    print(f"phi_stall_runs = {sum(1 for r in results if r[1] == 'phi_stall')}")
    print(f"phi_stall_missed = {missed}")
    print(f"overrange_restarts = {overrange}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, ValueError, OSError) as error:
        print(f"decoder_bench: {error}", file=sys.stderr)
        sys.exit(1)
