# ============================================================================
# ramp_post.py              Coarse errors and code error of the ramp
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from filca import ramp, raw, tau  # noqa: E402
from counter_rate import APERTURE, SKEW  # noqa: E402

STAGES = 8
CODES_NEEDED = 8
READ_DELAY = 50e-9        # after the falling CLK edge that registers DOUT
EDGE_WINDOW = 5e-9        # complementary outputs around each falling CLK edge


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = raw.read(folder / "ramp.raw")
    time = data["time"]

    # Ring phase
    events = ramp.ring_phase(time, [data[f"d{k}"] for k in range(STAGES)])

    # Codes registered at each falling edge
    registers, codes, true_codes = ramp.registered_codes(
        time, data["code"], data["clk"], data["ckb"], events, vdd / 2, READ_DELAY
    )
    if codes.size < CODES_NEEDED:
        raise SystemExit(f"ramp_post: {codes.size} codes, {CODES_NEEDED} needed")
    error, worst, coarse = ramp.code_errors(codes, true_codes)

    # Counter delay at every reference edge
    # An edge outside the window is a coarse error whether or not a sample
    # fell near it, because the ramp takes too few samples to find it.
    release = ramp.crossings(time, data["clk"], vdd / 2, +1)[0] + 0.3e-6
    _, halves, taus, _ = tau.counter_delays(
        time, data["d0"], [data[f"g{k}"] for k in range(STAGES)], vdd / 2, release
    )
    late = tau.window_errors(taus, halves, APERTURE[os.environ["SIGNOFF_CORNER"]], SKEW)

    # Sampler outputs
    held = ramp.complementary(time, data["separation"], registers, EDGE_WINDOW, vdd / 2)

    print("codes " + " ".join(str(c) for c in codes))
    print("ring  " + " ".join(f"{t:.1f}" for t in true_codes))
    print("error " + " ".join(f"{e:+.2f}" for e in error))
    print(f"tau_errors = {late}")
    print(f"tau_max_ns = {np.nanmax(taus) * 1e9:.4f}")
    print(f"tau_min_ns = {np.nanmin(taus) * 1e9:.4f}")
    print(f"coarse_errors = {coarse + late}")
    print(f"code_error_lsb = {worst:.3f}")
    print(f"held_errors = {held}")


if __name__ == "__main__":
    main()
