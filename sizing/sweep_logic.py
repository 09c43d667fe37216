# ============================================================================
# sweep_logic.py            Inverter, pass chain and TFF delay tables
# ============================================================================
import csv
import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice  # noqa: E402

TABLES = Path(__file__).resolve().parent / "tables"
WORK = Path(os.environ.get("FILCA_WORK", tempfile.gettempdir())) / "filca_sweep_logic"

FLAVORS = {
    "std":   ("sky130_fd_pr__nfet_01v8",     "sky130_fd_pr__pfet_01v8"),
    "lvt":   ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"),
    "mixed": ("sky130_fd_pr__nfet_01v8",     "sky130_fd_pr__pfet_01v8_lvt"),
}
LENGTH = {"sky130_fd_pr__pfet_01v8_lvt": 0.35}
RATIOS = [1.0, 1.5, 2.0, 3.0]
CHAIN_WIDTHS = [0.42, 0.84, 1.26]
CHAIN_DEVICES = [1, 2, 3, 4, 5, 6, 7]
TFF_SCALES = [1.0, 1.5, 2.0, 3.0]
DRIVER_WIDTH = 1.68
OUTPUT_LOAD = "6f"
FIELDS = ["kind", "flavor", "ratio", "width_um", "length_um", "devices", "fall_ps", "rise_ps", "current_na"]


# ----------------------------------------------------------------------------
# Netlist pieces
# ----------------------------------------------------------------------------
def mos(name, d, g, s, b, model, w, l=None):
    l = l or LENGTH.get(model, 0.15)
    area, perim = spice.junctions(w)
    return f"x{name} {d} {g} {s} {b} {model} w={w:.4g} l={l} ad={area} as={area} pd={perim} ps={perim}"


def inverter(name, a, y, flavor, wn, wp):
    n, p = FLAVORS[flavor]
    return [mos(name + "n", y, a, "vss", "vss", n, wn), mos(name + "p", y, a, "vdd", "vdd", p, wp)]


def nand(name, a, b, y, flavor, wn, wp):
    n, p = FLAVORS[flavor]
    return [
        mos(name + "na", y, a, name + "x", "vss", n, wn),
        mos(name + "nb", name + "x", b, "vss", "vss", n, wn),
        mos(name + "pa", y, a, "vdd", "vdd", p, wp),
        mos(name + "pb", y, b, "vdd", "vdd", p, wp),
    ]


def gate_pair(name, a, y, on_high, on_low, flavor, wn, wp):
    n, p = FLAVORS[flavor]
    return [mos(name + "n", a, on_high, y, "vss", n, wn), mos(name + "p", a, on_low, y, "vdd", p, wp)]


def tff(tag, clk, q, qb, flavor, scale, ratio):
    """Master-slave toggle cell with the keeper, as the counter uses it."""
    wn = round(0.42 * scale, 2)
    wp = round(0.42 * scale * ratio, 2)
    wg = 0.42
    p = FLAVORS[flavor][1]
    t = tag
    lines = []
    lines += inverter(f"{t}c1", clk, f"{t}ckn", flavor, wg, round(wg * ratio, 2))
    lines += inverter(f"{t}c2", f"{t}ckn", f"{t}ckp", flavor, wg, round(wg * ratio, 2))
    lines.append(mos(f"{t}kp", clk, f"{t}ckn", "vdd", "vdd", p, 0.42, 1.0))
    lines += gate_pair(f"{t}mi", qb, f"{t}m1", f"{t}ckp", f"{t}ckn", flavor, wg, wg)
    lines += nand(f"{t}mn", f"{t}m1", "rst_n", f"{t}mb", flavor, wn, wp)
    lines += inverter(f"{t}mv", f"{t}mb", f"{t}m", flavor, wn, wp)
    lines += gate_pair(f"{t}mf", f"{t}m", f"{t}m1", f"{t}ckn", f"{t}ckp", flavor, wg, wg)
    lines += gate_pair(f"{t}si", f"{t}m", f"{t}s1", f"{t}ckn", f"{t}ckp", flavor, wg, wg)
    lines += nand(f"{t}sn", f"{t}s1", "rst_n", qb, flavor, wn, wp)
    lines += inverter(f"{t}sv", qb, q, flavor, wn, wp)
    lines += gate_pair(f"{t}sf", q, f"{t}s1", f"{t}ckp", f"{t}ckn", flavor, wg, wg)
    return lines


def deck(title, body, control):
    """Measures go in as dot lines because .control cannot read a parameter."""
    measures = ["." + line for line in control if line.startswith("meas ")]
    commands = [line for line in control if not line.startswith("meas ")]
    lines = [title, "vdd vdd 0 {vdd}", "vss vss 0 0", *body, *measures, ".control", *commands, ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Inverter delay at fan-out four
# ----------------------------------------------------------------------------
def sweep_inverter(corner):
    body = ["vin in 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)"]
    control = ["tran 2p 6n"]
    cases = []
    for flavor in FLAVORS:
        for ratio in RATIOS:
            tag = f"i{len(cases)}"
            wn, wp = 0.42, round(0.42 * ratio, 2)
            body += inverter(f"{tag}a", "in", f"{tag}1", flavor, wn, wp)
            body += inverter(f"{tag}b", f"{tag}1", f"{tag}2", flavor, wn, wp)
            body += inverter(f"{tag}c", f"{tag}2", f"{tag}3", flavor, 4 * wn, 4 * wp)
            body += inverter(f"{tag}d", f"{tag}3", f"{tag}4", flavor, 16 * wn, 16 * wp)
            control += [
                f"meas tran {tag}f trig v({tag}1) val={{vdd/2}} rise=1 targ v({tag}2) val={{vdd/2}} fall=1",
                f"meas tran {tag}r trig v({tag}1) val={{vdd/2}} fall=1 targ v({tag}2) val={{vdd/2}} rise=1",
            ]
            cases.append((tag, flavor, ratio, wn))
    text = spice.run(deck("inverter delay", body, control), corner, WORK / corner / "inverter")
    names = [f"{tag}{edge}" for tag, *_ in cases for edge in "fr"]
    found = spice.values(text, names)
    return [
        {"kind": "inverter", "flavor": flavor, "ratio": ratio, "width_um": wn, "devices": 1,
         "fall_ps": found[f"{tag}f"] * 1e12, "rise_ps": found[f"{tag}r"] * 1e12, "current_na": ""}
        for tag, flavor, ratio, wn in cases
    ]


# ----------------------------------------------------------------------------
# NMOS pass chain into a precharged clock node
# ----------------------------------------------------------------------------
def sweep_chain(corner):
    body = [
        "vin in 0 pulse(0 {vdd} 2n 50p 50p 3n 6n)",
        "vpre pre 0 pwl(0 0 1n 0 1.05n {vdd})",
    ]
    control = ["tran 2p 5n"]
    cases = []
    for flavor in ("std", "lvt"):
        nfet = FLAVORS[flavor][0]
        for width in CHAIN_WIDTHS:
            for count in CHAIN_DEVICES:
                tag = f"c{len(cases)}"
                body += inverter(f"{tag}d", "in", f"{tag}s0", "std", DRIVER_WIDTH, 2 * DRIVER_WIDTH)
                for k in range(count):
                    top = f"{tag}clk" if k == count - 1 else f"{tag}s{k + 1}"
                    body.append(mos(f"{tag}m{k}", top, "vdd", f"{tag}s{k}", "vss", nfet, width))
                    if k > 0:
                        body.append(mos(f"{tag}o{k}", f"{tag}x{k}", "vss", f"{tag}s{k}", "vss", nfet, width))
                        body.append(f"c{tag}w{k} {tag}s{k} vss 0.5f")
                body.append(mos(f"{tag}r", f"{tag}clk", "pre", "vdd", "vdd", FLAVORS["std"][1], 0.42))
                body += inverter(f"{tag}i", f"{tag}clk", f"{tag}ckn", "std", 0.42, 0.84)
                body.append(mos(f"{tag}k", f"{tag}clk", f"{tag}ckn", "vdd", "vdd", FLAVORS["std"][1], 0.42, 1.0))
                body.append(f"c{tag}wc {tag}clk vss 1f")
                control.append(
                    f"meas tran {tag}f trig v({tag}s0) val={{vdd/2}} fall=1 targ v({tag}clk) val={{vdd/2}} fall=1"
                )
                cases.append((tag, flavor, width, count))
    text = spice.run(deck("pass chain delay", body, control), corner, WORK / corner / "chain")
    found = spice.values(text, [f"{tag}f" for tag, *_ in cases])
    return [
        {"kind": "chain", "flavor": flavor, "ratio": "", "width_um": width, "devices": count,
         "fall_ps": found[f"{tag}f"] * 1e12, "rise_ps": "", "current_na": ""}
        for tag, flavor, width, count in cases
    ]


# ----------------------------------------------------------------------------
# Toggle cell clock to output
# ----------------------------------------------------------------------------
def sweep_tff(corner):
    body = [
        "vin in 0 pulse({vdd} 0 2n 50p 50p 2n 4n)",
        "vrst rst_n 0 pwl(0 0 1n 0 1.05n {vdd})",
    ]
    control = ["tran 2p 10n"]
    cases = []
    for flavor in ("std", "lvt", "mixed"):
        for scale in TFF_SCALES:
            tag = f"t{len(cases)}"
            body += inverter(f"{tag}d", "in", f"{tag}clkb", "std", 0.84, 1.68)
            body += inverter(f"{tag}e", f"{tag}clkb", f"{tag}clk", "std", 0.84, 1.68)
            body += tff(tag, f"{tag}clk", f"{tag}q", f"{tag}qb", flavor, scale, 2.0)
            body += [f"c{tag}q {tag}q vss {OUTPUT_LOAD}", f"c{tag}qb {tag}qb vss {OUTPUT_LOAD}"]
            control += [
                f"meas tran {tag}r trig v({tag}clk) val={{vdd/2}} fall=1 targ v({tag}q) val={{vdd/2}} rise=1",
                f"meas tran {tag}f trig v({tag}clk) val={{vdd/2}} fall=2 targ v({tag}q) val={{vdd/2}} fall=1",
            ]
            cases.append((tag, flavor, scale))
    text = spice.run(deck("toggle cell delay", body, control), corner, WORK / corner / "tff")
    names = [f"{tag}{edge}" for tag, *_ in cases for edge in "rf"]
    found = spice.values(text, names)
    return [
        {"kind": "tff", "flavor": flavor, "ratio": 2.0, "width_um": round(0.42 * scale, 2), "devices": "",
         "fall_ps": found[f"{tag}f"] * 1e12, "rise_ps": found[f"{tag}r"] * 1e12, "current_na": ""}
        for tag, flavor, scale in cases
    ]


# ----------------------------------------------------------------------------
# Off leakage and keeper current
# ----------------------------------------------------------------------------
def sweep_leakage(corner):
    body = []
    control = ["op"]
    cases = []
    for flavor in ("std", "lvt"):
        tag = f"n{flavor}"
        body += [f"v{tag} {tag}d 0 {{vdd}}", mos(tag, f"{tag}d", "vss", "vss", "vss", FLAVORS[flavor][0], 1.0)]
        control += [f"let {tag}_na = -i(v{tag})*1e9", f"print {tag}_na"]
        cases.append((tag, "leak_nfet", flavor, 1.0, 0.15))
    for flavor in ("std", "lvt"):
        tag = f"k{flavor}"
        body += [f"v{tag} {tag}d 0 {{vdd*0.7}}", mos(tag, f"{tag}d", "vss", "vdd", "vdd", FLAVORS[flavor][1], 0.42, 1.0)]
        control += [f"let {tag}_na = i(v{tag})*1e9", f"print {tag}_na"]
        cases.append((tag, "keeper", flavor, 0.42, 1.0))
    text = spice.run(deck("leakage", body, control), corner, WORK / corner / "leakage")
    found = spice.values(text, [f"{tag}_na" for tag, *_ in cases])
    return [
        {"kind": kind, "flavor": flavor, "ratio": "", "width_um": width, "length_um": length, "devices": "",
         "fall_ps": "", "rise_ps": "", "current_na": found[f"{tag}_na"]}
        for tag, kind, flavor, width, length in cases
    ]


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def sweep(corner):
    rows = sweep_inverter(corner) + sweep_chain(corner) + sweep_tff(corner) + sweep_leakage(corner)
    path = TABLES / f"logic_{corner}.csv"
    with path.open("w", newline="") as handle:
        handle.write("# generated by sizing/sweep_logic.py\n")
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{v:.4g}" if isinstance(v, float) else v) for k, v in row.items()})
    return path


if __name__ == "__main__":
    for name in sys.argv[1:] or list(spice.CORNERS):
        print(sweep(name))
