# ============================================================================
# phi_post.py               PHI edges against stage-0 crossings
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from filca import raw  # noqa: E402
from filca.ramp import crossings  # noqa: E402
from filca.tau import REFERENCE_HYSTERESIS  # noqa: E402

RELEASE = 10e-9
MIN_EDGES = 4


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = raw.read(folder / "phi.raw")
    time = data["time"]

    # Stage-0 crossings and PHI crossings after the release
    # Stage 0 sits within a few millivolts of zero during the clear, so PHI's
    # level there is arbitrary, and its first crossing after the release may
    # or may not move PHI. That crossing is left out of the judged edges.
    edges = crossings(time, data["d0"], hysteresis=REFERENCE_HYSTERESIS)
    edges = edges[edges > RELEASE][1:]
    if edges.size < MIN_EDGES:
        raise SystemExit(f"phi: {edges.size} stage-0 crossings after the release, the ring does not run")
    rising = crossings(time, data["phi"], vdd / 2, +1)
    falling = crossings(time, data["phi"], vdd / 2, -1)
    phi = np.sort(np.concatenate([rising[rising > RELEASE], falling[falling > RELEASE]]))
    direction = np.isin(phi, rising)

    # Exactly one PHI edge of the stage's direction in every half period
    errors = max(int(np.count_nonzero(phi <= edges[0])) - 1, 0)
    delays = []
    up = data["d0"][np.searchsorted(time, edges) + 1] > 0
    for begin, end, going_up in zip(edges[:-1], edges[1:], up):
        inside = np.nonzero((phi > begin) & (phi <= end))[0]
        if inside.size != 1 or direction[inside[0]] != going_up:
            errors += max(inside.size, 1)
            continue
        delays.append(phi[inside[0]] - begin)
    judged = edges.size - 1
    if not delays:
        delays = [np.nan]

    print(f"{judged} stage-0 half periods, {np.count_nonzero(phi <= edges[-1])} PHI edges")
    print(f"edge_errors = {errors}")
    print(f"shifter_delay_ns = {np.nanmax(delays) * 1e9:.4f}")
    print(f"ring_mhz = {1e-6 * judged / 2 / (edges[-1] - edges[0]):.4f}")


if __name__ == "__main__":
    main()
