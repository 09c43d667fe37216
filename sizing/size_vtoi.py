# ============================================================================
# size_vtoi.py              V-to-I, bleed, mirror and ceiling sizes
# ============================================================================
import csv
from pathlib import Path

from spice import junctions

TABLES = Path(__file__).resolve().parent / "tables"

NFET = "sky130_fd_pr__nfet_01v8"
NLVT = "sky130_fd_pr__nfet_01v8_lvt"
PLVT = "sky130_fd_pr__pfet_01v8_lvt"
RHIGH = "sky130_fd_pr__res_high_po"
PW2DN = "sky130_fd_pr__model__parasitic__diode_pw2dn"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# ----------------------------------------------------------------------------
# Frequency plan
# ----------------------------------------------------------------------------
IREF = 10e-6
# The bleed is two 0.42/9 segments in series, which carry about what one
# 0.42/20 device would (54.5 against 57.2 nA at tt). A single device at the
# kit's longest L drew a negative Pclm under mismatch, and the operating point
# failed in 9 of 18 counter_rate runs.
BLEED_W, BLEED_SEGMENT_L = 0.42, 9.0
BLEED_SEGMENTS = 2
CEILING_REFERENCE = 4e-6        # through the limiter's diode
CEILING_RATIO = 30              # limiter against its diode, stays above ITOP at VDD

# ----------------------------------------------------------------------------
# Input device and degeneration
# ----------------------------------------------------------------------------
# One wide finger at the kit's longest L expands least at ss_cold, and the
# smaller resistor puts the three corners' slopes together.
INPUT_W, INPUT_L = 6.0, 20.0
DEGENERATION_W, DEGENERATION_L = 0.35, 11.0

# Isolated p-well of the input device, drawn around its diffusion
WELL_MARGIN = 2.0               # tap ring and spacing to the deep n-well ring
DIFFUSION_EXTENSION = 0.29

# The kit's pw2dn diode pumps microamps through its area charge in an ngspice
# transient under the kit's scale of 1e-6, so the schematic carries the
# well's junction as a MIM capacitor of equal value at tt (about 74 fF at
# 1.7 V reverse bias, from the pw2dn model in AC).
WELL_CAP_W, WELL_CAP_L = 5.9, 5.9

# ----------------------------------------------------------------------------
# Current mirrors
# ----------------------------------------------------------------------------
REFERENCE_W, REFERENCE_L = 8.0, 2.0
# The input device's current at 1.1 V falls by 17% from -20 to 85 C at ss,
# so the diode is narrowed to hold f at 1.1 V above 50 MHz at 85 C and 1.5 V.
DIODE_W, DIODE_L = 13.0, 2.0
COPY_W, COPY_L = 0.6, 2.0       # narrow: lower threshold, gain falls as VSG rises
COPIES = 48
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


def well():
    """Area (um2) and perimeter (um) of the input device's isolated p-well."""
    width = INPUT_W + 2 * WELL_MARGIN
    length = INPUT_L + 2 * DIFFUSION_EXTENSION + 2 * WELL_MARGIN
    return round(width * length, 3), round(2 * (width + length), 3)


def _mos(width, length, model):
    area, perimeter = junctions(width)
    return {"w": width, "l": length, "model": model, "ad": area, "as": area, "pd": perimeter, "ps": perimeter}


def sizes():
    ceiling_w = REFERENCE_W * CEILING_REFERENCE / IREF
    devices = {
        "xnref":   _mos(REFERENCE_W, REFERENCE_L, NFET),
        "xnceil":  _mos(round(ceiling_w, 2), REFERENCE_L, NFET),
        "xin":     _mos(INPUT_W, INPUT_L, NLVT),
        "xwell":   {"w": WELL_CAP_W, "l": WELL_CAP_L, "model": MIM},
        "xrdeg":   {"w": DEGENERATION_W, "l": DEGENERATION_L, "model": RHIGH},
        "xpdiode": _mos(DIODE_W, DIODE_L, PLVT),
        "xpceil":  _mos(LIMITER_W, LIMITER_L, PLVT),
        "xplimit": _mos(LIMITER_W * CEILING_RATIO, LIMITER_L, PLVT),
    }
    for index in range(BLEED_SEGMENTS):
        devices[f"xnbleed{index}"] = _mos(BLEED_W, BLEED_SEGMENT_L, NFET)
    for index in range(COPIES):
        devices[f"xpout{index}"] = _mos(COPY_W, COPY_L, PLVT)
    return {"filca_vtoi": devices}


if __name__ == "__main__":
    for name, device in sizes()["filca_vtoi"].items():
        print(f"{name:10s} {device['model']:44s} w={device['w']:<6} l={device['l']}")
    print(f"drawn p-well for {PW2DN}: area {well()[0]} um2, perimeter {well()[1]} um")
    print(f"diode vsg at ss_cold, 4 uA: {diode_vsg(4e-6, DIODE_W, DIODE_L):.3f} V")
