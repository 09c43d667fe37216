# ============================================================================
# size_vtoi.py              V-to-I, bleed, mirror and ceiling sizes
# ============================================================================
import csv
from pathlib import Path

TABLES = Path(__file__).resolve().parent / "tables"

NFET = "sky130_fd_pr__nfet_01v8"
NLVT = "sky130_fd_pr__nfet_01v8_lvt"
PLVT = "sky130_fd_pr__pfet_01v8_lvt"
RHIGH = "sky130_fd_pr__res_high_po"

# frequency plan
IREF = 10e-6
BLEED = 0.15e-6                 # by length ratio, the long device gives 0.13 to 0.29 uA
CEILING_REFERENCE = 4e-6        # through the limiter's diode
CEILING_RATIO = 12              # limiter against its diode, about 48 uA total
MIRROR_RATIO = 3                # copies of the mirror unit that feed ITOP
MIRROR_GAIN = 3.2               # ITOP against the diode current, +7% for the ring's clear devices

# input device and degeneration
INPUT_W, INPUT_L = 2.0, 6.0
DEGENERATION_W, DEGENERATION_L = 0.35, 40.0

# current mirrors
REFERENCE_W, REFERENCE_L = 8.0, 2.0
MIRROR_W, MIRROR_L = 6.0, 1.0
LIMITER_W, LIMITER_L = 2.0, 1.0


def _table(name):
    with open(TABLES / name) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(lines))


def diode_vsg(current, width, length, corner="ss_cold"):
    """Source-gate voltage of a pfet_01v8_lvt diode, read from the gm/ID table."""
    rows = [r for r in _table(f"gmid_pfet_01v8_lvt_{corner}.csv") if float(r["l_um"]) == length]
    density = current / width
    for row in rows:
        if float(row["id_per_w_a_per_um"]) >= density:
            return float(row["vgs_v"])
    raise ValueError("density beyond the table")


def sizes():
    bleed_l = REFERENCE_L * (IREF / BLEED) * 0.42 / REFERENCE_W
    ceiling_w = REFERENCE_W * CEILING_REFERENCE / IREF
    devices = {
        "xnref":  {"w": REFERENCE_W, "l": REFERENCE_L, "model": NFET},
        "xnbleed": {"w": 0.42, "l": round(bleed_l, 2), "model": NFET},
        "xnceil": {"w": round(ceiling_w, 2), "l": REFERENCE_L, "model": NFET},
        "xin":    {"w": INPUT_W, "l": INPUT_L, "model": NLVT},
        "xrdeg":  {"w": DEGENERATION_W, "l": DEGENERATION_L, "model": RHIGH},
        "xpdiode": {"w": round(MIRROR_W * MIRROR_RATIO / MIRROR_GAIN, 3), "l": MIRROR_L, "model": PLVT},
        "xpceil": {"w": LIMITER_W, "l": LIMITER_L, "model": PLVT},
        "xplimit": {"w": LIMITER_W * CEILING_RATIO, "l": LIMITER_L, "model": PLVT},
    }
    for index in range(MIRROR_RATIO):
        devices[f"xpout{index}"] = {"w": MIRROR_W, "l": MIRROR_L, "model": PLVT}
    return {"filca_vtoi": devices}


if __name__ == "__main__":
    for name, device in sizes()["filca_vtoi"].items():
        print(f"{name:10s} {device['model']:30s} w={device['w']:<6} l={device['l']}")
    print(f"diode vsg at ss_cold, 8 uA: {diode_vsg(8e-6, MIRROR_W, MIRROR_L):.3f} V")
