# ============================================================================
# size_ring.py              Ring stage, level shifter and dummy sizes
# ============================================================================
import csv
from pathlib import Path

TABLES = Path(__file__).resolve().parent / "tables"

NLVT = "sky130_fd_pr__nfet_01v8_lvt"
PLVT = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# ring stage
# The regular-threshold NMOS raise VR, which puts the ring's compression
# step inside the window at ss_cold and outside it at tt.
RING_L = 0.5                    # shorter rings leak too much at ff_hot and stall
INVERTER_NW, INVERTER_PW = 2.0, 4.0
LATCH_NW, LATCH_NL = 0.42, 1.5  # weak against the regular-threshold inverters
LATCH_PW, LATCH_PL = 0.42, 0.5  # still breaks the p = n high state

# start-up clear
CLEAR_W, CLEAR_L = 0.42, 0.15   # minimum; the pull-up it fights is starved

# level shifter
# The pair contests a quarter of a mirror unit at the lowest rail, so it wins
# there with margin, and the feeds add two units only after the latch has flipped.
LOAD_UNIT_W, LOAD_UNIT_L = 6.0, 1.0     # one pbias mirror unit, as in filca_vtoi
STARVE_FRACTION = 0.25
FEED_UNITS = 2
INPUT_W, INPUT_L = 2.5, 0.15            # dummies match it
LOAD_W, LOAD_L = 0.42, 0.35             # narrow, light gate on the other side
BOOST_W, BOOST_L = 0.84, 0.15
SCHMITT_PW, SCHMITT_NW = 0.84, 0.42     # half the old Schmitt, on outb
FEEDBACK_PW, FEEDBACK_PL = 0.42, 0.15
FEEDBACK_NW, FEEDBACK_NL = 0.42, 0.3
SENSE_PW = 1.68                         # wide p and long n put the sensor threshold
SENSE_NW, SENSE_NL = 0.42, 0.5          # above a slow crossing's mid-rail level
NAND_PW, NAND_NW = 0.42, 0.84           # set-reset latch, n doubled for the stack
DRIVER_PW, DRIVER_NW = 1.68, 0.84       # twice the old output inverter

def ring_frequency(corner, current):
    """Ring frequency (Hz) at a rail current (A), interpolated from the ring sweep."""
    with open(TABLES / f"ring_{corner}.csv") as handle:
        rows = [r for r in csv.DictReader(line for line in handle if not line.startswith("#"))]
    points = sorted((float(r["itop_ua"]) * 1e-6, float(r["f_mhz"]) * 1e6) for r in rows)
    for (i0, f0), (i1, f1) in zip(points, points[1:]):
        if i0 <= current <= i1:
            return f0 + (f1 - f0) * (current - i0) / (i1 - i0)
    raise ValueError("current beyond the ring table")


def sizes():
    stage = {
        "xpa":  {"w": INVERTER_PW, "l": RING_L, "model": PLVT},
        "xna":  {"w": INVERTER_NW, "l": RING_L, "model": NFET},
        "xpb":  {"w": INVERTER_PW, "l": RING_L, "model": PLVT},
        "xnb":  {"w": INVERTER_NW, "l": RING_L, "model": NFET},
        "xlpa": {"w": LATCH_PW, "l": LATCH_PL, "model": PLVT},
        "xlna": {"w": LATCH_NW, "l": LATCH_NL, "model": NLVT},
        "xlpb": {"w": LATCH_PW, "l": LATCH_PL, "model": PLVT},
        "xlnb": {"w": LATCH_NW, "l": LATCH_NL, "model": NLVT},
        "xclear":    {"w": CLEAR_W, "l": CLEAR_L, "model": NFET},
        "xclearoff": {"w": CLEAR_W, "l": CLEAR_L, "model": NFET},
    }
    pair = {
        "xina": {"w": INPUT_W, "l": INPUT_L, "model": NLVT},
        "xinb": {"w": INPUT_W, "l": INPUT_L, "model": NLVT},
    }
    starve = {"w": STARVE_FRACTION * LOAD_UNIT_W, "l": LOAD_UNIT_L, "model": PLVT}
    feed = {"w": FEED_UNITS * LOAD_UNIT_W, "l": LOAD_UNIT_L, "model": PLVT}
    boost = {"w": BOOST_W, "l": BOOST_L, "model": PFET}
    shifter = dict(pair)
    shifter.update({
        "xstarvea": dict(starve),
        "xstarveb": dict(starve),
        "xloada":   {"w": LOAD_W, "l": LOAD_L, "model": PLVT},
        "xloadb":   {"w": LOAD_W, "l": LOAD_L, "model": PLVT},
        "xfeeda":   dict(feed),
        "xfeedb":   dict(feed),
        "xboosta1": dict(boost),
        "xboosta2": dict(boost),
        "xboostb1": dict(boost),
        "xboostb2": dict(boost),
        "xoutp1":   {"w": SCHMITT_PW, "l": 0.15, "model": PFET},
        "xoutp2":   {"w": SCHMITT_PW, "l": 0.15, "model": PFET},
        "xfbp":     {"w": FEEDBACK_PW, "l": FEEDBACK_PL, "model": PFET},
        "xoutn1":   {"w": SCHMITT_NW, "l": 0.15, "model": NFET},
        "xoutn2":   {"w": SCHMITT_NW, "l": 0.15, "model": NFET},
        "xfbn":     {"w": FEEDBACK_NW, "l": FEEDBACK_NL, "model": NFET},
        "xsenseap": {"w": SENSE_PW, "l": 0.15, "model": PFET},
        "xsensean": {"w": SENSE_NW, "l": SENSE_NL, "model": NFET},
        "xwonap1":  {"w": NAND_PW, "l": 0.15, "model": PFET},
        "xwonap2":  {"w": NAND_PW, "l": 0.15, "model": PFET},
        "xwonan1":  {"w": NAND_NW, "l": 0.15, "model": NFET},
        "xwonan2":  {"w": NAND_NW, "l": 0.15, "model": NFET},
        "xwonbp1":  {"w": NAND_PW, "l": 0.15, "model": PFET},
        "xwonbp2":  {"w": NAND_PW, "l": 0.15, "model": PFET},
        "xwonbn1":  {"w": NAND_NW, "l": 0.15, "model": NFET},
        "xwonbn2":  {"w": NAND_NW, "l": 0.15, "model": NFET},
        "xdrivep":  {"w": DRIVER_PW, "l": 0.15, "model": PFET},
        "xdriven":  {"w": DRIVER_NW, "l": 0.15, "model": NFET},
    })
    return {
        "filca_ring_stage": stage,
        "filca_level_shifter": shifter,
        "filca_shifter_dummy": dict(pair),
        "filca_reset_buffer": {
            "xp": {"w": 0.84, "l": 0.15, "model": PFET},
            "xn": {"w": 0.42, "l": 0.15, "model": NFET},
        },
        "filca_reset_gate": {
            "xip":  {"w": 0.84, "l": 0.15, "model": PFET},
            "xin":  {"w": 0.42, "l": 0.15, "model": NFET},
            "xnp1": {"w": 4 * 0.42, "l": 0.15, "model": PFET},
            "xnp2": {"w": 4 * 0.42, "l": 0.15, "model": PFET},
            "xnn1": {"w": 0.42, "l": 0.15, "model": NFET},
            "xnn2": {"w": 0.42, "l": 0.15, "model": NFET},
        },
    }


if __name__ == "__main__":
    for cell, devices in sizes().items():
        for name, device in devices.items():
            print(f"{cell:20s} {name:8s} {device['model']:30s} w={device['w']:<5} l={device['l']}")
