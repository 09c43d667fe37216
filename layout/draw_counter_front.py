# ============================================================================
# draw_counter_front.py     Counter front layout in rows, drawn by gdstk
# ============================================================================
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CELL = "filca_counter_front"

# ----------------------------------------------------------------------------
# SKY130 layers and rules (um)
# ----------------------------------------------------------------------------
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON, MET1 = (66, 44), (67, 20), (67, 44), (68, 20)
VIA, MET2, VIA2, MET3 = (68, 44), (69, 20), (69, 44), (70, 20)
NSDM, PSDM, NPC, LVTN = (93, 44), (94, 20), (95, 20), (125, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16)}

CONTACT = 0.17          # licon and mcon
CONTACT_PITCH = 0.34
END = 0.06              # diff enclosure of licon, contact side
SLOT_N = 0.40           # met1 stubs, 0.26 wide
SLOT_P = 0.63           # met3 stubs, 0.33 wide
DIFF_SPACE = 0.27
TRACK_PITCH = 0.44      # met2 tracks
TRACK_END = 0.20
SD_MIN = 0.29

# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------
def read_subckts(paths):
    cells = {}
    for path in paths:
        name = None
        for line in Path(path).read_text().splitlines():
            words = line.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name, cells[name] = words[1], {"ports": words[2:], "lines": []}
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                cells[name]["lines"].append(words)
    return cells


def flatten(cells, name, prefix="", nets=None):
    """Devices of a subcircuit with nets renamed as signoff does (x1/n becomes x1_n)."""
    nets = nets or {}
    devices = []
    for words in cells[name]["lines"]:
        rename = [nets.get(w, prefix + w) for w in words[1:]]
        if words[-1] in cells:
            inner = dict(zip(cells[words[-1]]["ports"], rename[:-1]))
            devices += flatten(cells, words[-1], prefix + words[0] + "_", inner)
        elif words[0].lower().startswith("x") and "fd_pr__" in words[5]:
            size = dict(w.split("=") for w in words[6:])
            devices.append({
                "name": prefix + words[0], "d": rename[0], "g": rename[1], "s": rename[2], "b": rename[3],
                "kind": "p" if "pfet" in words[5] else "n", "lvt": words[5].endswith("_lvt"),
                "w": float(size["w"]), "l": float(size["l"]),
            })
    return devices


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------
class Drawing:
    def __init__(self):
        self.cell = gdstk.Cell(CELL)
        self.pads = {}

    def bridge_pads(self):
        """Close the notches between neighbouring via pads on one track."""
        for y, pads in self.pads.items():
            pads.sort()
            for (_, right), (left, _) in zip(pads, pads[1:]):
                if 0 < left - right < 0.3:
                    self.box(MET2, right - 0.01, y - 0.13, left + 0.01, y + 0.13)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.add(gdstk.rectangle((round(x0, 3), round(y0, 3)), (round(x1, 3), round(y1, 3)),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text):
        self.cell.add(gdstk.Label(text, (round(x, 3), round(y, 3)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
        self.square(PIN[layer], x, y, 0.14)


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
def orient(device, rail):
    """Rail terminal, or else the source, on the left, so that pairs face alike."""
    if device["d"] == rail and device["s"] != rail:
        device["d"], device["s"] = device["s"], device["d"]
    return device


def geometry(device, rail, slot):
    """Diffusion ends and the x offsets of the terminals that reach the channel."""
    left = right = SD_MIN
    if device["s"] != rail:
        left = max(left, slot + END + CONTACT / 2 - device["l"] / 2)
    if device["d"] != rail:
        right = max(right, slot + END + CONTACT / 2 - device["l"] / 2)
    gate = left + device["l"] / 2
    device["left"], device["right"] = left, right
    device["length"] = left + device["l"] + right
    terminals = {"g": gate}
    if device["s"] != rail:
        terminals["s"] = END + CONTACT / 2
    if device["d"] != rail:
        terminals["d"] = device["length"] - END - CONTACT / 2
    device["terminals"] = terminals


def place(row, start, rail, slot):
    x = start
    previous = []
    for device in row:
        geometry(device, rail, slot)
        position = x
        for offset in device["terminals"].values():
            for other in previous:
                position = max(position, other + slot - offset)
        device["x"] = round(position / 0.005) * 0.005
        previous = [device["x"] + o for o in device["terminals"].values()]
        x = device["x"] + device["length"] + DIFF_SPACE
    return x


# Device order along the rows, block by block. G1 sits beside the branch that
# clocks it and G6 and G7 follow the end-stage gates, so the clk tracks stay short.
def blocks(devices):
    by_prefix = lambda prefix: [d for d in devices if d["name"].startswith(prefix)]
    front = [d for d in devices if not re.match(r"xg\d_", d["name"])]
    buffers = [d for d in front if re.match(r"x(phib|pulse|clk0)_", d["name"])]
    steering = [d for k in range(6) for d in front if d["name"] in (f"xsteer{k}_hit", f"xsteer{k}_pass")]
    branches = [d for d in front if re.match(r"x(equal|gate)", d["name"])]
    resets = [d for d in front if d["name"].startswith("xreset")]
    return [by_prefix("xg0_"), buffers, by_prefix("xg1_")[::-1], steering + branches + resets,
            by_prefix("xg6_"), by_prefix("xg7_")]


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
def draw_device(drawing, device, edge, side):
    """One transistor with its diffusion edge at y = edge, the channel on side (+1 up, -1 down)."""
    x0 = device["x"]
    x1 = x0 + device["length"]
    y_far = edge - side * device["w"]
    drawing.box(DIFF, x0, edge, x1, y_far)

    gate_x0 = x0 + device["left"]
    gate_x1 = gate_x0 + device["l"]
    pad = max(device["l"], 0.27)
    gate_x = (gate_x0 + gate_x1) / 2
    drawing.box(POLY, gate_x0, y_far - side * 0.13, gate_x1, edge + side * 0.2)
    drawing.box(POLY, gate_x - pad / 2, edge + side * 0.2, gate_x + pad / 2, edge + side * 0.55)
    drawing.square(LICON, gate_x, edge + side * 0.375, CONTACT)
    drawing.box(LI, gate_x - 0.085, edge + side * 0.2, gate_x + 0.085, edge + side * 0.55)
    drawing.square(MCON, gate_x, edge + side * 0.375, CONTACT)

    count = int((device["w"] - 2 * END - CONTACT) / CONTACT_PITCH + 1e-6) + 1
    span = (count - 1) * CONTACT_PITCH
    centres = [edge - side * (device["w"] / 2 - span / 2 + k * CONTACT_PITCH) for k in range(count)]
    near = max(centres) if side > 0 else min(centres)
    for terminal, x in (("s", x0 + END + CONTACT / 2), ("d", x1 - END - CONTACT / 2)):
        for y in centres:
            drawing.square(LICON, x, y, CONTACT)
        drawing.box(LI, x - 0.085, min(centres) - 0.175, x + 0.085, max(centres) + 0.175)
        if terminal in device["terminals"]:
            drawing.square(MCON, x, near, CONTACT)
    return {"g": (gate_x, edge + side * 0.375), "s": (x0 + END + CONTACT / 2, near),
            "d": (x1 - END - CONTACT / 2, near), "far": y_far}


# Lines are drawn at minimum width between contact pads, to keep the
# coupling between neighbouring stubs and tracks low.
def stub_n(drawing, x, y_from, y_track):
    drawing.box(MET1, x - 0.115, y_from - 0.145, x + 0.115, y_from + 0.145)
    drawing.box(MET1, x - 0.07, y_from, x + 0.07, y_track)
    drawing.box(MET1, x - 0.13, y_track - 0.16, x + 0.13, y_track + 0.16)
    drawing.square(VIA, x, y_track, 0.15)
    drawing.box(MET2, x - 0.16, y_track - 0.13, x + 0.16, y_track + 0.13)
    drawing.pads.setdefault(y_track, []).append((x - 0.16, x + 0.16))


def stub_p(drawing, x, y_from, y_track):
    drawing.box(MET1, x - 0.13, y_from - 0.17, x + 0.13, y_from + 0.17)
    drawing.square(VIA, x, y_from, 0.15)
    drawing.box(MET2, x - 0.15, y_from - 0.185, x + 0.15, y_from + 0.185)
    drawing.square(VIA2, x, y_from, 0.2)
    drawing.box(MET3, x - 0.165, y_track - 0.165, x + 0.165, y_from + 0.165)
    drawing.square(VIA2, x, y_track, 0.2)
    drawing.box(MET2, x - 0.185, y_track - 0.15, x + 0.185, y_track + 0.15)
    drawing.pads.setdefault(y_track, []).append((x - 0.185, x + 0.185))


# ----------------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------------
def rail(drawing, x0, x1, y_inner, side, tap_implant, name):
    """Tap strip, li and met1 rail beyond the row, on the side away from the channel."""
    tap0 = y_inner - side * DIFF_SPACE
    tap1 = tap0 - side * 0.41
    middle = (tap0 + tap1) / 2
    drawing.box(TAP, x0, tap0, x1, tap1)
    drawing.box(tap_implant, x0 - 0.125, tap0 + side * 0.135, x1 + 0.125, tap1 - side * 0.125)
    drawing.box(LI, x0, middle - 0.165, x1, middle + 0.165)
    drawing.box(MET1, x0, middle - 0.24, x1, middle + 0.24)
    x = x0 + 0.2
    while x + 0.2 < x1:
        drawing.square(LICON, x, middle, CONTACT)
        drawing.square(MCON, x, middle, CONTACT)
        x += 0.5
    drawing.label(MET1, x0 + 0.3, middle, name)
    return middle, tap1


# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------
def assign_tracks(spans, fixed):
    """Left-edge packing of net spans onto met2 tracks; fixed nets keep a track each."""
    ends = []
    assigned = {}
    for net in sorted(spans, key=lambda net: (net not in fixed, spans[net][0])):
        lo, hi = spans[net]
        free = [k for k, end in enumerate(ends) if net not in fixed and lo > end + 0.3]
        if free:
            assigned[net] = free[0]
            ends[free[0]] = hi
        else:
            assigned[net] = len(ends)
            ends.append(hi + 1e3 if net in fixed else hi)

    # Tracks of short nets go nearest the row, so local stubs stay short.
    longest = {}
    for net, k in assigned.items():
        longest[k] = max(longest.get(k, 0), spans[net][1] - spans[net][0])
    order = {k: rank for rank, k in enumerate(sorted(longest, key=longest.get))}
    return {net: order[k] for net, k in assigned.items()}, len(ends)


def draw(devices, ports):
    drawing = Drawing()
    for device in devices:
        orient(device, "vss" if device["kind"] == "n" else "vdd")

    # rows, block by block
    x = 0.0
    rows = {"n": [], "p": []}
    for block in blocks(devices):
        n_row = [d for d in block if d["kind"] == "n"]
        p_row = [d for d in block if d["kind"] == "p"]
        if any(d["name"] == "xreset1" for d in block):
            p_row.insert(0, {"name": "vdd_tie", "kind": "p", "tie": True})
        end_n = place(n_row, x, "vss", SLOT_N)
        p_devices = [d for d in p_row if not d.get("tie")]
        x_p = x
        if len(p_devices) < len(p_row):
            tie = p_row[0]
            tie["x"] = x
            x_p = x + SLOT_P
        end_p = place(p_devices, x_p, "vdd", SLOT_P)
        rows["n"] += n_row
        rows["p"] += p_row
        x = max(end_n, end_p) + 0.5
    width = x - 0.5

    # terminal positions before the channel's height is known
    edge_n = 0.0
    n_points = {}
    for device in rows["n"]:
        n_points[device["name"]] = draw_device(drawing, device, edge_n, +1)
    w_n = max(d["w"] for d in rows["n"])
    w_p = max(d["w"] for d in rows["p"] if not d.get("tie"))

    # nets in the channel
    pins = []
    for device in rows["n"]:
        for terminal in device["terminals"]:
            pins.append((device[terminal], "n", *n_points[device["name"]][terminal]))
    p_devices = [d for d in rows["p"] if not d.get("tie")]
    spans = {}
    for net, _, px, _ in pins:
        spans.setdefault(net, [px, px])
    for device in p_devices:
        for terminal, offset in device["terminals"].items():
            net = device[terminal]
            px = device["x"] + offset
            spans.setdefault(net, [px, px])
            spans[net] = [min(spans[net][0], px), max(spans[net][1], px)]
    for net, _, px, _ in pins:
        spans[net] = [min(spans[net][0], px), max(spans[net][1], px)]
    sides = {}
    for net, _, _, _ in pins:
        sides[net, "n"] = sides.get((net, "n"), 0) + 1
    for device in p_devices:
        for terminal in device["terminals"]:
            sides[device[terminal], "p"] = sides.get((device[terminal], "p"), 0) + 1
    tie = next(d for d in rows["p"] if d.get("tie"))
    tie_x = tie["x"] + SLOT_P / 2
    spans["vdd"] = [min(spans["vdd"][0], tie_x), max(spans["vdd"][1], tie_x)]

    # Every clk branch runs on its own track of the longest branch's length,
    # so the branches carry equal wire and the equalising NMOS set the delays.
    clocks = [f"clk{k}" for k in range(1, 8)]
    longest = max(spans[c][1] - spans[c][0] for c in clocks)
    for c in clocks:
        spans[c][1] = spans[c][0] + longest
    spans = {net: [a - TRACK_END, b + TRACK_END] for net, (a, b) in spans.items()}

    # Nets reached mostly from the PMOS row take the upper tracks, so stubs stay short.
    upper = {net for net in spans if sides.get((net, "p"), 0) > sides.get((net, "n"), 0)}
    lower_tracks, lower = assign_tracks({n: v for n, v in spans.items() if n not in upper}, set(clocks))
    upper_tracks, count_upper = assign_tracks({n: v for n, v in spans.items() if n in upper}, set(clocks))
    count = lower + count_upper
    assigned = {**lower_tracks, **{net: count - 1 - k for net, k in upper_tracks.items()}}
    track_y = {net: 0.9 + TRACK_PITCH * index for net, index in assigned.items()}
    for net, (a, b) in spans.items():
        drawing.box(MET2, a, track_y[net] - 0.07, b, track_y[net] + 0.07)
        if net in ports:
            drawing.label(MET2, a + 0.1, track_y[net], net)

    # NMOS stubs up to the tracks
    for net, _, px, py in pins:
        stub_n(drawing, px, py, track_y[net])

    # PMOS row and its stubs down to the tracks
    edge_p = 0.9 + TRACK_PITCH * (count - 1) + 0.95
    for device in p_devices:
        points = draw_device(drawing, device, edge_p, -1)
        for terminal in device["terminals"]:
            px, py = points[terminal]
            stub_p(drawing, px, py, track_y[device[terminal]])

    # implants, wells and npc
    x0 = min(d["x"] for d in rows["n"] + p_devices) - 0.3
    x1 = width + 0.3
    drawing.box(NSDM, x0, edge_n + 0.125, x1, edge_n - w_n - 0.135)
    drawing.box(PSDM, x0, edge_p - 0.125, x1, edge_p + w_p + 0.135)
    drawing.box(NPC, x0, edge_n + 0.19, x1, edge_n + 0.56)
    drawing.box(NPC, x0, edge_p - 0.19, x1, edge_p - 0.56)
    lvt = [d for d in rows["n"] if d["lvt"]]
    drawing.box(LVTN, min(d["x"] for d in lvt) - 0.18, edge_n + 0.18,
                max(d["x"] + d["length"] for d in lvt) + 0.18, edge_n - max(d["w"] for d in lvt) - 0.18)

    # rails and source ties
    vss_y, _ = rail(drawing, x0, x1, edge_n - w_n, +1, PSDM, "vss")
    vdd_y, tap_top = rail(drawing, x0, x1, edge_p + w_p, -1, NSDM, "vdd")
    drawing.box(NWELL, x0 - 0.2, edge_p - 0.18, x1 + 0.2, tap_top + 0.18)
    for device, edge, side, y_rail in [(d, edge_n, +1, vss_y) for d in rows["n"]] + \
                                      [(d, edge_p, -1, vdd_y) for d in p_devices]:
        if "s" not in device["terminals"]:
            x = device["x"] + END + CONTACT / 2
            drawing.box(LI, x - 0.085, edge - side * device["w"] / 2, x + 0.085, y_rail)

    # VDD reaches its channel track through the tie
    drawing.box(MET2, tie_x - 0.185, track_y["vdd"] - 0.15, tie_x + 0.185, track_y["vdd"] + 0.15)
    drawing.pads.setdefault(track_y["vdd"], []).append((tie_x - 0.185, tie_x + 0.185))
    drawing.bridge_pads()
    drawing.box(MET3, tie_x - 0.165, track_y["vdd"] - 0.165, tie_x + 0.165, vdd_y + 0.165)
    drawing.square(VIA2, tie_x, track_y["vdd"], 0.2)
    drawing.square(VIA, tie_x, vdd_y, 0.15)
    drawing.box(MET2, tie_x - 0.15, vdd_y - 0.185, tie_x + 0.15, vdd_y + 0.185)
    drawing.square(VIA2, tie_x, vdd_y, 0.2)
    return drawing


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "layout" / f"{CELL}.gds"
    cells = read_subckts([ROOT / "spice" / f for f in ("filca_tff.spice", "filca_dff.spice", "filca_counter_front.spice")])
    devices = flatten(cells, CELL)
    for device in devices:
        assert device["b"] == ("vss" if device["kind"] == "n" else "vdd"), device["name"]
    drawing = draw(devices, set(cells[CELL]["ports"]))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawing.cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    x0, y0 = drawing.cell.bounding_box()[0]
    x1, y1 = drawing.cell.bounding_box()[1]
    print(f"{CELL}: {len(devices)} devices, {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2, {out}")


if __name__ == "__main__":
    main()
