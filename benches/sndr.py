# ============================================================================
# sndr.py                   Model SNDR from block runs at the corner
# ============================================================================
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from filca import sndr  # noqa: E402
from model_runs import SINE_INPUTS, corner_model  # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
# -6 dBFS of the 0.5 to 1.1 V range, moved to an odd number of cycles in the
# record. The first codes after the release are dropped, because DOUT stays
# zero until the decoder holds two phases and the ring starts from its clear.
OFFSET = 0.8
AMPLITUDE = 0.15
TONE = 2e3
RATE = 1e6
BAND = 10e3
SAMPLES = 16384
SETTLE = 64


def main():
    from filca.model import Sine, run

    folder = Path(os.environ["SIGNOFF_DIR"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    began = time.time()

    model, extra = corner_model(folder, SINE_INPUTS)
    blocks = time.time() - began

    tone = sndr.coherent_tone(TONE, RATE, SAMPLES)
    result = run(model, Sine(OFFSET, AMPLITUDE, tone), SAMPLES + SETTLE, seed, folder / "model")
    codes = result.codes[SETTLE:]
    if np.any(result.restart):
        raise SystemExit("sndr: the watchdog restarted the model ring during the sine")
    spectrum = sndr.measure(codes, RATE, BAND, tone=tone)
    np.savetxt(folder / "codes.txt", codes, fmt="%d")

    print(f"model: {tone:.3f} Hz sine, {OFFSET} V +- {AMPLITUDE} V, {SAMPLES} codes after {SETTLE}, seed {seed}")
    print(f"block runs {blocks:.0f} s, model {time.time() - began - blocks:.0f} s")
    print(f"sndr_db = {spectrum.sndr_db:.2f}")
    print(f"hd2_dbc = {spectrum.hd2_dbc:.2f}")
    print(f"hd3_dbc = {spectrum.hd3_dbc:.2f}")

    # Unjudged figures of the block runs
    for volts in (0.5, 0.8, 1.1):
        frequency = np.interp(volts, model.table_v, model.table_f)
        idle = np.interp(volts, extra["volts"], extra["idle_table"])
        print(f"f_{int(round(volts * 10))}_mhz = {frequency / 1e6:.4f}")
        print(f"f_{int(round(volts * 10))}_idle_mhz = {idle / 1e6:.4f}")
    for bit, delay in enumerate(model.tau):
        print(f"tau_g{bit}_ns = {delay * 1e9:.4f}")
    print(f"aperture_count_ns = {model.aperture_count * 1e9:.4f}")
    print(f"input_lag_ns = {model.input_lag * 1e9:.3f}")
    print("noise figures below are estimates from .noise, not transient noise:")
    print(f"input_noise_estimate_uv = {extra['input_rms'] * 1e6:.3f}")
    print(f"noise_density_estimate_nv = {model.noise_density * 1e9:.2f}")
    print(f"stage_noise_estimate_mv = {extra['stage_rms'] * 1e3:.4f}")
    print(f"jitter_1us_estimate_ps = {model.jitter_kappa * np.sqrt(1e-6) * 1e12:.3f}")


if __name__ == "__main__":
    main()
