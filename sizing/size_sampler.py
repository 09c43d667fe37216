# ============================================================================
# size_sampler.py           Sampler and clock buffer device sizes
# ============================================================================
"""Sizes of filca_sampler and filca_clock_buffer from the sampler tables."""

import csv
import math
from pathlib import Path

TABLES = Path(__file__).resolve().parent / "tables"
CORNERS = ("tt", "ss_cold", "ff_hot")

PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"

MINIMUM_NFET = 0.42
LENGTH = 0.15
PAIR_LENGTH = 0.35

# Limits
PAIR_SIGMA_MV = 22.0
PAIR_CURRENT_UA = 3.0
EDGE_SLEW_PS = 200.0
SAMPLERS_PER_TAP = 4
TAPS = 4
WIRE_TAP_UNITS = 3.0
WIRE_SHARED_UNITS = 2.0

CLOCKED = ("xtail", "xrxa", "xrxb", "xroa", "xrob")


def read(name, corner):
    path = TABLES / f"{name}_{corner}.csv"
    with path.open() as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(lines)]


# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------
def pair_width():
    """Narrowest tabulated width whose pair offset sigma meets the limit at every corner.

    The pair is kept this small because each gate loads a starved ring node
    and kicks it back when the latch fires.
    """
    widths = sorted({row["w_um"] for row in read("sampler_mismatch", "tt")})
    for width in widths:
        worst = max(
            math.sqrt(2) * next(r["sigma_vt_mv"] for r in read("sampler_mismatch", c) if r["w_um"] == width)
            for c in CORNERS
        )
        if worst <= PAIR_SIGMA_MV:
            return width
    raise ValueError("no tabulated pair width meets the offset limit")


def pair_current(width, corner, gate):
    rows = [r for r in read("sampler_pair", corner) if r["l_um"] == PAIR_LENGTH]
    row = min(rows, key=lambda r: abs(r["vg_v"] - gate))
    return row["id_ua"] * width


def check_headroom(width):
    """The pair must still conduct with both inputs at vdd/2 on ss_cold (1.5 V).

    The table's source sits on vdd, so the tail switch's drop is left out.
    """
    current = pair_current(width, "ss_cold", 0.75)
    if current < PAIR_CURRENT_UA:
        raise ValueError(f"pair carries {current:.2f} uA at vdd/2 on ss_cold")
    return current


# ----------------------------------------------------------------------------
# Clock buffer
# ----------------------------------------------------------------------------
def fanout_limit():
    """Largest tabulated fan-out whose edge stays within the slew limit at ss_cold."""
    rows = read("sampler_inverter", "ss_cold")
    return max(r["fanout"] for r in rows if r["slew_ps"] <= EDGE_SLEW_PS)


def sampler_clock_units(sampler):
    """Gate width on ckb of one sampler, in unit inverters (0.42 + 0.84 um)."""
    width = sum(d["w"] for name, d in sampler.items() if name in CLOCKED)
    return width / (MINIMUM_NFET * 3)


def buffer_sizes(sampler):
    limit = fanout_limit()
    tap_load = SAMPLERS_PER_TAP * sampler_clock_units(sampler) + WIRE_TAP_UNITS
    tap = math.ceil(tap_load / limit)
    shared = math.ceil((TAPS * tap + WIRE_SHARED_UNITS) / limit)
    first = max(1, math.ceil(shared / limit))
    devices = {}
    for name, units in [("xf", first), ("xs", shared)] + [(f"xo{n}", tap) for n in range(TAPS)]:
        stem = name[:-1] if name[-1].isdigit() else name
        index = name[-1] if name[-1].isdigit() else ""
        devices[f"{stem}p{index}"] = {"w": round(2 * MINIMUM_NFET * units, 2), "l": LENGTH, "model": PFET}
        devices[f"{stem}n{index}"] = {"w": round(MINIMUM_NFET * units, 2), "l": LENGTH, "model": NFET}
    return devices


# ----------------------------------------------------------------------------
# Sampler
# ----------------------------------------------------------------------------
def sampler_sizes():
    width = pair_width()
    check_headroom(width)

    def device(w, model, l=LENGTH):
        return {"w": w, "l": l, "model": model}

    sizes = {
        "xtail": device(1.0, PFET),
        "xina": device(width, PFET_LVT, PAIR_LENGTH),
        "xinb": device(width, PFET_LVT, PAIR_LENGTH),
        "xlpa": device(0.84, PFET),
        "xlpb": device(0.84, PFET),
        "xlna": device(MINIMUM_NFET, NFET),
        "xlnb": device(MINIMUM_NFET, NFET),
    }
    for name in ("xrxa", "xrxb", "xroa", "xrob", "xqna", "xqnb", "xbna", "xbnb"):
        sizes[name] = device(MINIMUM_NFET, NFET)
    for name in ("xqpa", "xqpb", "xbpa", "xbpb"):
        sizes[name] = device(1.0, PFET)
    return sizes


def sizes():
    sampler = sampler_sizes()
    return {"filca_sampler": sampler, "filca_clock_buffer": buffer_sizes(sampler)}


if __name__ == "__main__":
    for cell, devices in sizes().items():
        print(cell)
        for name, device in devices.items():
            print(f"  {name:6} {device['model']:30} w={device['w']:<6} l={device['l']}")
