# ============================================================================
# size_counter.py           Counter device sizes from the logic tables
# ============================================================================
import csv
from pathlib import Path

TABLES = Path(__file__).resolve().parent / "tables"

MODELS = {
    "std":   ("sky130_fd_pr__nfet_01v8",     "sky130_fd_pr__pfet_01v8"),
    "lvt":   ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"),
    "mixed": ("sky130_fd_pr__nfet_01v8",     "sky130_fd_pr__pfet_01v8_lvt"),
}
LENGTH = {"sky130_fd_pr__pfet_01v8_lvt": 0.35}
PREFERENCE = ["std", "mixed", "lvt"]

# ----------------------------------------------------------------------------
# Budgets at ss_cold
# ----------------------------------------------------------------------------
TFF_BUDGET_PS   = 1000
TFF_MARGIN      = 0.75
CHAIN_BUDGET_PS = 250
SKEW_LIMIT      = 1.3
KEEPER_MARGIN   = 100
MIN_WIDTH       = 0.42
DRIVER_WIDTH    = 1.68
KEEPER_LENGTH   = 1.0
LONGEST_BRANCH  = 6
BRANCH_DEVICES  = {1: 1, 2: 2, 3: 3, 4: 4, 5: 5, 6: 6, 7: 6}
FLOATING_NODES  = 6

# The drawn front carries 3 to 13 fF of wiring on every flip-flop node and clk
# branch, which the tables leave out. Doubling the flip-flops, the steering
# chain and the pulse driver in a copy of the extracted front took its slowest
# bit from 2.38 to 1.56 ns at ss_cold (1.61 ns once redrawn), and tripling the
# flip-flops gained 0.1 ns more.
WIRE_SCALE      = 2


def load(corner):
    path = TABLES / f"logic_{corner}.csv"
    with path.open() as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(lines))


def pick(rows, **match):
    found = [row for row in rows if all(row[key] == str(value) for key, value in match.items())]
    if not found:
        raise KeyError(f"no table row for {match}")
    return found


def worst(row):
    return max(float(row["fall_ps"]), float(row["rise_ps"]))


# ----------------------------------------------------------------------------
# Choices
# ----------------------------------------------------------------------------
def plan():
    """Device flavour, ratio, scale and chain from the ss_cold and ff_hot tables."""
    slow = load("ss_cold")
    fast = load("ff_hot")

    # flavour: first one whose smallest toggle cell meets the budget
    tffs = {f: sorted(pick(slow, kind="tff", flavor=f), key=lambda r: float(r["width_um"])) for f in PREFERENCE}
    flavor = next(f for f in PREFERENCE if worst(tffs[f][0]) <= TFF_BUDGET_PS * TFF_MARGIN)
    cell = next(row for row in tffs[flavor] if worst(row) <= TFF_BUDGET_PS * TFF_MARGIN)
    scale = float(cell["width_um"]) / MIN_WIDTH * WIRE_SCALE
    ratio = float(cell["ratio"])

    # pmos ratio: smallest with rise within the skew limit of fall
    inverters = sorted(pick(slow, kind="inverter", flavor=flavor), key=lambda r: float(r["ratio"]))
    chosen = next(r for r in inverters if float(r["rise_ps"]) <= SKEW_LIMIT * float(r["fall_ps"]))
    if float(chosen["ratio"]) != ratio:
        raise ValueError(f"inverter ratio {chosen['ratio']} differs from the swept cell's {ratio}")

    # chain: faster flavour, then smallest width for the longest branch
    def chain(rows, f, width, count):
        return float(pick(rows, kind="chain", flavor=f, width_um=width, devices=count)[0]["fall_ps"])

    widths = sorted({float(r["width_um"]) for r in pick(slow, kind="chain")})
    chain_flavor = min(("std", "lvt"), key=lambda f: chain(slow, f, widths[0], LONGEST_BRANCH))
    chain_width = next(w for w in widths if chain(slow, chain_flavor, w, LONGEST_BRANCH) <= CHAIN_BUDGET_PS)

    # equalising devices: bring each branch nearest the longest one
    longest = chain(slow, chain_flavor, chain_width, LONGEST_BRANCH)
    extra = {}
    for branch, count in BRANCH_DEVICES.items():
        options = range(0, LONGEST_BRANCH - count + 1)
        extra[branch] = min(options, key=lambda e: abs(chain(slow, chain_flavor, chain_width, count + e) - longest))
    chain_width *= WIRE_SCALE

    # keeper must hold a floating clock node against every off device on it
    keeper = float(pick(slow, kind="keeper", flavor=flavor)[0]["current_na"])
    leak = float(pick(fast, kind="leak_nfet", flavor=chain_flavor)[0]["current_na"]) * chain_width
    if keeper < KEEPER_MARGIN * FLOATING_NODES * leak:
        raise ValueError(f"keeper {keeper} nA against leakage {leak} nA")

    return {"flavor": flavor, "ratio": ratio, "scale": scale, "chain_flavor": chain_flavor,
            "chain_width": chain_width, "extra": extra, "chain_ps": longest, "tff_ps": worst(cell)}


def device(model, w, l=None):
    return {"w": round(w, 4), "l": l or LENGTH.get(model, 0.15), "model": model}


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
def flip_flop(p):
    nfet, pfet = MODELS[p["flavor"]]
    wn = round(MIN_WIDTH * p["scale"], 2)
    wp = round(wn * p["ratio"], 2)
    wg = MIN_WIDTH * WIRE_SCALE
    out = {
        "xclkn_n": device(nfet, wg),
        "xclkn_p": device(pfet, wg * p["ratio"]),
        "xclkp_n": device(nfet, wg),
        "xclkp_p": device(pfet, wg * p["ratio"]),
        "xkeeper": device(pfet, MIN_WIDTH, KEEPER_LENGTH),
    }
    for latch in ("master", "slave"):
        for gate in ("in", "hold"):
            out[f"x{latch}_{gate}_n"] = device(nfet, wg)
            out[f"x{latch}_{gate}_p"] = device(pfet, wg)
        for half in ("na", "nb"):
            out[f"x{latch}_nand_{half}"] = device(nfet, wn)
        for half in ("pa", "pb"):
            out[f"x{latch}_nand_{half}"] = device(pfet, wp)
        out[f"x{latch}_inv_n"] = device(nfet, wn)
        out[f"x{latch}_inv_p"] = device(pfet, wp)
    return out


def front(p):
    nfet, pfet = MODELS[p["flavor"]]
    steer = MODELS[p["chain_flavor"]][0]
    ratio = p["ratio"]
    driver_width = DRIVER_WIDTH * WIRE_SCALE
    # whole minimum widths keep the drawn fingers on the grid
    buffer_width = round((MIN_WIDTH * driver_width) ** 0.5 / MIN_WIDTH) * MIN_WIDTH
    out = {
        "xphib_n":  device(nfet, buffer_width),
        "xphib_p":  device(pfet, buffer_width * ratio),
        "xpulse_n": device(nfet, driver_width),
        "xpulse_p": device(pfet, driver_width * ratio),
        "xclk0_n":  device(nfet, MIN_WIDTH * WIRE_SCALE),
        "xclk0_p":  device(pfet, MIN_WIDTH * WIRE_SCALE * ratio),
    }
    for stage in range(6):
        out[f"xsteer{stage}_hit"] = device(steer, p["chain_width"])
        out[f"xsteer{stage}_pass"] = device(steer, p["chain_width"])
    for branch, count in p["extra"].items():
        for k in range(1, count + 1):
            out[f"xequal{branch}_{k}"] = device(steer, p["chain_width"])
    # The end-stage branches have no equaliser to gate, so each gets one.
    for branch in (6, 7):
        out[f"xgate{branch}"] = device(steer, p["chain_width"])
    for branch in range(1, 8):
        out[f"xreset{branch}"] = device(pfet, MIN_WIDTH)
    return out


def sizes():
    p = plan()
    cell = flip_flop(p)
    return {"filca_tff": cell, "filca_dff": dict(cell), "filca_counter_front": front(p), "filca_counter": {}}


if __name__ == "__main__":
    decisions = plan()
    for key, value in decisions.items():
        print(f"{key:14s} {value}")
    for subckt, devices in sizes().items():
        print(f"\n{subckt}")
        for name, size in devices.items():
            print(f"  {name:18s} {size['model']:30s} w={size['w']:<6g} l={size['l']}")
