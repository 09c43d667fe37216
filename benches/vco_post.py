# ============================================================================
# vco_post.py               HD2, HD3 and SNDR estimate of the V-to-f window
# ============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from filca.vco import harmonics, sndr_estimate, window_points  # noqa: E402

log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
vin, frequency = window_points(log.read_text())
hd2, hd3 = harmonics(vin, frequency)
print(f"hd2_dbc = {hd2:.2f}")
print(f"hd3_dbc = {hd3:.2f}")

# Unjudged. Static curve only: cubic fit, -6 dBFS 2 kHz sine, 16384 samples,
# 1/16-period quantisation, no noise.
print("estimate from the static curve, not the sndr row:")
print(f"sndr_static_estimate_db = {sndr_estimate(vin, frequency):.2f}")
