# ============================================================================
# vco_post.py               HD2 and HD3 of the V-to-f window
# ============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from filca.vco import harmonics, window_points  # noqa: E402

log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
vin, frequency = window_points(log.read_text())
hd2, hd3 = harmonics(vin, frequency)
print(f"hd2_dbc = {hd2:.2f}")
print(f"hd3_dbc = {hd3:.2f}")
