# ============================================================================
# draw_counter_front.py     Counter front in three stacked strips, by gdstk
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
COLUMN = 2 * END + CONTACT
SLOT = 0.40             # stub pitch, li1 from NMOS and met2 from PMOS
DIFF_SPACE = 0.27
POLY_SPACE = 0.21
STEP = 0.37             # shared diffusion beside a wider neighbour
TRACK_PITCH = 0.42      # met1 tracks
TRACK_FIRST = 0.85
TRACK_END = 0.20
GATE_BAND = 0.85        # last track to the PMOS diffusion
RISER_PITCH = 0.70      # met3 risers between strips
RISER_CLEAR = 0.45
LOW_GAPS = (2.4, 2.4)   # riser windows beside G1
HIGH_GAPS = (2.4,)      # riser window between G6 and G7
HIGH_START = 8.0
SD_MIN = 0.29
RAILS = {"n": "vss", "p": "vdd"}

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


# Wide buffer devices are drawn as fingers of 0.84 um, which LVS merges
# back, so that no strip grows taller than its flip-flops need.
def fingers(devices):
    out = []
    for device in devices:
        count = max(1, round(device["w"] / 0.84)) if device["name"].startswith(("xphib", "xpulse")) else 1
        for k in range(count):
            out.append({**device, "name": f"{device['name']}.{k}", "w": device["w"] / count})
    return out


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------
class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.pads = {}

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
# Rows: orientation, shared diffusion and placement
# ----------------------------------------------------------------------------
def plan(row, rail):
    """Orient each device so that it shares a diffusion with the one before where the nets allow."""
    previous = None
    for k, device in enumerate(row):
        following = row[k + 1] if k + 1 < len(row) else None
        ahead = set()
        if following:
            ahead = {following["s"]} if following.get("fixed") else {following["s"], following["d"]}
        if device.get("fixed"):
            pass
        elif previous and not device.get("want") and previous["d"] in (device["s"], device["d"]):
            if device["d"] == previous["d"]:
                device["s"], device["d"] = device["d"], device["s"]
        elif device["s"] in ahead and device["d"] not in ahead:
            device["s"], device["d"] = device["d"], device["s"]
        elif device["d"] not in ahead and device["d"] == rail:
            device["s"], device["d"] = device["d"], device["s"]
        device["shared"] = bool(previous and not device.get("want") and previous["d"] == device["s"])
        previous = device


def place(row, start, rail, stubbed):
    """Positions along one row, with every stub SLOT apart and gate pads POLY_SPACE apart."""
    end = start - DIFF_SPACE
    terminals = []
    pad_edge = -1e9
    previous = None
    for k, device in enumerate(row):
        following = row[k + 1] if k + 1 < len(row) else None
        length, pad = device["l"], max(device["l"], 0.27)
        left = right = SD_MIN
        if stubbed(device["s"]):
            left = max(left, SLOT + COLUMN / 2 - length / 2)
        if stubbed(device["d"]):
            right = max(right, SLOT + COLUMN / 2 - length / 2)
        if device["shared"] and previous["w"] != device["w"]:
            left = max(left, STEP)
        if following and following.get("shared") and following["w"] != device["w"]:
            right = max(right, STEP)
        gate_needed = max([t + SLOT for t in terminals] + [pad_edge + POLY_SPACE + pad / 2])
        if device["shared"]:
            x = previous["x"] + previous["length"] - COLUMN
            left = max(left, gate_needed - x - length / 2)
        else:
            x = end + DIFF_SPACE
            if stubbed(device["s"]):
                x = max([x] + [t + SLOT - COLUMN / 2 for t in terminals])
            x = max(x, gate_needed - left - length / 2)
            if device.get("want_x") is not None:
                x = max(x, device["want_x"] - (left + length + right - COLUMN / 2))
            x = round(x / 0.005) * 0.005
        device.update(x=x, left=left, right=right, length=left + length + right)
        device["gate"] = x + left + length / 2
        pad_edge = device["gate"] + pad / 2
        terminals.append(device["gate"])
        if stubbed(device["s"]) and not device["shared"]:
            terminals.append(x + COLUMN / 2)
        if stubbed(device["d"]):
            terminals.append(x + device["length"] - COLUMN / 2)
        end = x + device["length"]
        previous = device
    return end


def columns(row):
    """Contact columns of a row: centre, net and the widest diffusion there."""
    found = []
    for k, device in enumerate(row):
        following = row[k + 1] if k + 1 < len(row) else None
        if not device["shared"]:
            found.append({"x": device["x"] + COLUMN / 2, "net": device["s"], "w": device["w"]})
        width = max(device["w"], following["w"]) if following and following["shared"] else device["w"]
        found.append({"x": device["x"] + device["length"] - COLUMN / 2, "net": device["d"], "w": width})
    return found


def contact_rows(width):
    count = int((width - 2 * END - CONTACT) / CONTACT_PITCH + 1e-6) + 1
    span = (count - 1) * CONTACT_PITCH
    return [width / 2 - span / 2 + k * CONTACT_PITCH for k in range(count)]


# ----------------------------------------------------------------------------
# Strips
# ----------------------------------------------------------------------------
# A strip is an NMOS row, a met1 channel and a PMOS row, drawn with the NMOS
# diffusion edge at y = 0. NMOS terminals climb to the channel in li1 and PMOS
# terminals descend in met2, so the two never cross on one layer.
class Strip:
    def __init__(self, name, n_blocks, p_blocks, flipped, gaps=(), start=0.0, tie_block=None):
        self.name, self.flipped, self.gaps, self.start = name, flipped, list(gaps), start
        self.tie_block = tie_block
        self.n_blocks, self.p_blocks = n_blocks, p_blocks
        self.n_row = [d for block in n_blocks for d in block]
        self.p_row = [d for block in p_blocks for d in block]
        self.tie = None
        self.risers = {}

    def place(self, start, stubbed):
        x = start
        for k, (n_block, p_block) in enumerate(zip(self.n_blocks, self.p_blocks)):
            end_n = place(n_block, x, "vss", stubbed)
            reach = {c["net"]: c["x"] for c in columns(n_block)}
            for device in p_block:
                if device.get("want"):
                    device["want_x"] = reach[device["want"]]
            x_p = x
            if p_block is self.tie_block:
                self.tie, x_p = x, x + 0.6
            end_p = place(p_block, x_p, "vdd", stubbed)
            x = max(end_n, end_p) + DIFF_SPACE + (self.gaps[k] if k < len(self.gaps) else 0)
        self.end = x - DIFF_SPACE
        self.n_columns = columns(self.n_row)
        self.p_columns = columns(self.p_row)

    def points(self, stubbed):
        """Stub points (net, x, row, terminal) of every terminal that reaches the channel."""
        found = []
        for row, cols in (("n", self.n_columns), ("p", self.p_columns)):
            found += [(c["net"], c["x"], row, "sd") for c in cols if stubbed(c["net"])]
        found += [(d["g"], d["gate"], "n", "g") for d in self.n_row]
        found += [(d["g"], d["gate"], "p", "g") for d in self.p_row]
        if self.tie is not None:
            found.append(("vdd", self.tie + 0.3, "p", "tie"))
        self.found = found
        return found

    def spans(self, extra):
        spans = {}
        for net, x, _, _ in self.found:
            lo, hi = spans.get(net, (x, x))
            spans[net] = (min(lo, x), max(hi, x))
        for net, x in self.risers.items():
            lo, hi = spans.get(net, (x, x))
            spans[net] = (min(lo, x), max(hi, x))
        for net, length in extra.items():
            if net in spans:
                lo, hi = spans[net]
                hi = max(hi, min(self.end, lo + length - 2 * TRACK_END))
                spans[net] = (min(lo, hi - length + 2 * TRACK_END), hi)
        return {net: [lo - TRACK_END, hi + TRACK_END] for net, (lo, hi) in spans.items()}

    def assign(self, extra):
        self.track_spans = self.spans(extra)
        weight = {}
        for net, _, row, _ in self.found:
            weight[net] = weight.get(net, 0) + (1 if row == "p" else -1)
        assigned, count = pack(self.track_spans, weight)
        self.track_y = {net: TRACK_FIRST + TRACK_PITCH * k for net, k in assigned.items()}
        self.edge_p = TRACK_FIRST + TRACK_PITCH * (count - 1) + GATE_BAND
        self.w_n = max(d["w"] for d in self.n_row)
        self.w_p = max(d["w"] for d in self.p_row)
        self.vss_y = -self.w_n - DIFF_SPACE - 0.205
        self.vdd_y = self.edge_p + self.w_p + DIFF_SPACE + 0.205

    def to_global(self, y):
        return self.offset - y if self.flipped else self.offset + y


def pack(spans, weight):
    """Left-edge packing of net spans onto tracks, ordered so that nets reached
    mostly from the NMOS row lie low and those reached from the PMOS row lie high."""
    ends = []
    members = []
    for net in sorted(spans, key=lambda net: spans[net][0]):
        lo, hi = spans[net]
        free = [k for k, end in enumerate(ends) if lo > end + 0.3]
        if free:
            k = min(free, key=lambda k: abs(sum(weight.get(n, 0) for n in members[k]) - weight.get(net, 0)))
            ends[k] = hi
            members[k].append(net)
        else:
            ends.append(hi)
            members.append([net])
    lean = [sum(weight.get(n, 0) * (spans[n][1] - spans[n][0]) for n in nets) for nets in members]
    order = {k: rank for rank, k in enumerate(sorted(range(len(members)), key=lambda k: lean[k]))}
    return {net: order[k] for k, nets in enumerate(members) for net in nets}, len(members)


# ----------------------------------------------------------------------------
# Devices and stubs
# ----------------------------------------------------------------------------
def draw_device(drawing, device, edge, side):
    """Diffusion, gate and gate contact, with the channel on side (+1 up, -1 down)."""
    x0 = device["x"]
    y_far = edge - side * device["w"]
    drawing.box(DIFF, x0, edge, x0 + device["length"], y_far)
    gate_x0 = x0 + device["left"]
    pad = max(device["l"], 0.27)
    drawing.box(POLY, gate_x0, y_far - side * 0.13, gate_x0 + device["l"], edge + side * 0.2)
    drawing.box(POLY, device["gate"] - pad / 2, edge + side * 0.2, device["gate"] + pad / 2, edge + side * 0.55)
    drawing.square(LICON, device["gate"], edge + side * 0.375, CONTACT)
    drawing.box(LI, device["gate"] - 0.085, edge + side * 0.2, device["gate"] + 0.085, edge + side * 0.55)


def draw_column(drawing, column, edge, side, rail_y, rail):
    """Contacts of one source/drain column, its tie to the rail, and its stub start."""
    centres = [edge - side * c for c in contact_rows(column["w"])]
    for y in centres:
        drawing.square(LICON, column["x"], y, CONTACT)
    drawing.box(LI, column["x"] - 0.085, min(centres) - 0.175, column["x"] + 0.085, max(centres) + 0.175)
    if column["net"] == rail:
        drawing.box(LI, column["x"] - 0.085, centres[0], column["x"] + 0.085, rail_y)
    return centres[0]


def stub_n(drawing, x, y_from, y_track):
    drawing.box(LI, x - 0.085, y_from, x + 0.085, y_track + 0.085)
    drawing.square(MCON, x, y_track, CONTACT)
    landing(drawing, x, y_track)


def stub_p(drawing, x, y_from, y_track, from_rail=False):
    if not from_rail:
        drawing.square(MCON, x, y_from, CONTACT)
        drawing.box(MET1, x - 0.13, y_from - 0.17, x + 0.13, y_from + 0.17)
    drawing.square(VIA, x, y_from, 0.15)
    drawing.box(MET2, x - 0.13, y_from - 0.16, x + 0.13, y_from + 0.16)
    drawing.box(MET2, x - 0.07, y_track, x + 0.07, y_from)
    drawing.box(MET2, x - 0.13, y_track - 0.16, x + 0.13, y_track + 0.16)
    drawing.square(VIA, x, y_track, 0.15)
    landing(drawing, x, y_track)


def landing(drawing, x, y_track):
    drawing.box(MET1, x - 0.16, y_track - 0.13, x + 0.16, y_track + 0.13)
    drawing.pads.setdefault(round(y_track, 3), []).append(x)


def bridge_pads(drawing):
    """Fill the notches between neighbouring landing pads on one track."""
    for y, xs in drawing.pads.items():
        xs.sort()
        for left, right in zip(xs, xs[1:]):
            if 0 < right - left - 0.32 < 0.3:
                drawing.box(MET1, left + 0.15, y - 0.13, right - 0.15, y + 0.13)


def riser_landing(drawing, x, y_track):
    drawing.square(VIA, x, y_track, 0.15)
    drawing.box(MET2, x - 0.15, y_track - 0.185, x + 0.15, y_track + 0.185)
    drawing.square(VIA2, x, y_track, 0.2)
    landing(drawing, x, y_track)


def rail(drawing, x0, x1, y_inner, side, tap_implant):
    """Tap strip, li and met1 rail beyond a row, on the side away from the channel."""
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
    return tap1


def draw_strip(strip, x0, x1):
    drawing = Drawing(strip.name)
    for device in strip.n_row:
        draw_device(drawing, device, 0.0, +1)
    for device in strip.p_row:
        draw_device(drawing, device, strip.edge_p, -1)
    near = {}
    for column in strip.n_columns:
        near["n", column["x"]] = draw_column(drawing, column, 0.0, +1, strip.vss_y, "vss")
    for column in strip.p_columns:
        near["p", column["x"]] = draw_column(drawing, column, strip.edge_p, -1, strip.vdd_y, "vdd")

    # tracks and stubs
    for net, (a, b) in strip.track_spans.items():
        drawing.box(MET1, a, strip.track_y[net] - 0.07, b, strip.track_y[net] + 0.07)
    for net, x, row, kind in strip.found:
        y_track = strip.track_y[net]
        if row == "n":
            stub_n(drawing, x, 0.375 if kind == "g" else near["n", x], y_track)
        elif kind == "tie":
            stub_p(drawing, x, strip.vdd_y, y_track, from_rail=True)
        else:
            stub_p(drawing, x, strip.edge_p - 0.375 if kind == "g" else near["p", x], y_track)
    for net, x in strip.risers.items():
        riser_landing(drawing, x, strip.track_y[net])
    bridge_pads(drawing)

    # implants, wells, npc and rails
    drawing.box(NSDM, x0, 0.125, x1, -strip.w_n - 0.135)
    drawing.box(PSDM, x0, strip.edge_p - 0.125, x1, strip.edge_p + strip.w_p + 0.135)
    drawing.box(NPC, x0, 0.19, x1, 0.56)
    drawing.box(NPC, x0, strip.edge_p - 0.19, x1, strip.edge_p - 0.56)
    lvt = [d for d in strip.n_row if d["lvt"]]
    if lvt:
        drawing.box(LVTN, min(d["x"] for d in lvt) - 0.18, 0.18,
                    max(d["x"] + d["length"] for d in lvt) + 0.18, -max(d["w"] for d in lvt) - 0.18)
    rail(drawing, x0, x1, -strip.w_n, +1, PSDM)
    tap_top = rail(drawing, x0, x1, strip.edge_p + strip.w_p, -1, NSDM)
    drawing.box(NWELL, x0 - 0.2, strip.edge_p - 0.18, x1 + 0.2, tap_top + 0.18)
    return drawing


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Order of each flip-flop's devices: the clock inverters in the middle, between
# the pass gates they drive, and series devices side by side to share diffusion.
FLOP_N = ["master_nand_na", "master_nand_nb", "master_inv_n", "master_hold_n", "master_in_n", "clkn_n", "clkp_n",
          "slave_in_n", "slave_hold_n", "slave_inv_n", "slave_nand_nb", "slave_nand_na"]
FLOP_P = ["master_nand_pb", "master_nand_pa", "master_inv_p", "master_hold_p", "master_in_p", "clkp_p", "clkn_p",
          "keeper", "slave_in_p", "slave_hold_p", "slave_inv_p", "slave_nand_pa", "slave_nand_pb"]


def flop(devices, instance, mirrored=False):
    by_name = {d["name"]: d for d in devices}
    n_row = [by_name[f"{instance}_x{n}.0"] for n in FLOP_N]
    p_row = [by_name[f"{instance}_x{n}.0"] for n in FLOP_P]
    return (n_row[::-1], p_row[::-1]) if mirrored else (n_row, p_row)


def floorplan(devices):
    """Three strips: the buffers, G1 and G0; the steering network; G6 and G7."""
    by_name = {d["name"]: d for d in devices}
    pick = lambda *patterns: [d for p in patterns for d in devices if re.fullmatch(p, d["name"])]

    buffers_n = pick(r"xphib_n\..", r"xpulse_n\..", r"xclk0_n\..")
    buffers_p = pick(r"xphib_p\..", r"xpulse_p\..", r"xclk0_p\..")

    # Each steering pair keeps its source on the left, side by side, and its
    # hit device shares a diffusion with the branch it drives.
    steering = []
    for k in range(5):
        pair = [by_name[f"xsteer{k}_pass.0"], by_name[f"xsteer{k}_hit.0"]]
        chain = pick(rf"xequal{k + 1}_\d\.0")
        steering += pair + chain
    steering += [by_name["xgate7.0"], by_name["xsteer5_pass.0"], by_name["xsteer5_hit.0"], by_name["xgate6.0"]]
    for device in steering:
        if device["name"].startswith("xsteer"):
            device["fixed"] = True
    resets = [by_name[f"xreset{k}.0"] for k in range(1, 8)]
    for device in resets:
        device["fixed"] = True
        device["want"] = device["d"]

    g1, g0, g7 = (flop(devices, f"xg{k}") for k in (1, 0, 7))
    g6 = flop(devices, "xg6", mirrored=True)
    strips = [
        Strip("flops_low", [buffers_n, g1[0], g0[0]], [buffers_p, g1[1], g0[1]], False, LOW_GAPS),
        Strip("steering", [steering], [resets], True, tie_block=resets),
        Strip("flops_high", [g6[0], g7[0]], [g6[1], g7[1]], False, HIGH_GAPS, HIGH_START),
    ]
    return strips


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "layout" / f"{CELL}.gds"
    cells = read_subckts([ROOT / "spice" / f for f in ("filca_tff.spice", "filca_dff.spice", "filca_counter_front.spice")])
    devices = flatten(cells, CELL)
    for device in devices:
        assert device["b"] == RAILS[device["kind"]], device["name"]
    devices = fingers(devices)
    ports = set(cells[CELL]["ports"])
    drawing, figures = draw(devices, ports)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawing.cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    print(f"{CELL}: {len(devices)} devices, {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2, {out}")
    print("clk wire (um): " + ", ".join(f"{net} {length:.1f}" for net, length in figures.items()))


def draw(devices, ports):
    strips = floorplan(devices)
    for strip in strips:
        for block in strip.n_blocks:
            plan(block, "vss")
        for block in strip.p_blocks:
            plan(block, "vdd")

    # Nets that need a track: every port, and every net with two terminals
    # or more once shared diffusions count as one.
    counts = {}
    for strip in strips:
        for row in (strip.n_row, strip.p_row):
            for k, device in enumerate(row):
                nets = [device["g"], device["d"]] + ([] if device["shared"] else [device["s"]])
                for net in nets:
                    counts[net] = counts.get(net, 0) + 1
    stubbed = lambda net: net not in RAILS.values() and (counts.get(net, 0) > 1 or net in ports)
    for strip in strips:
        strip.place(strip.start, stubbed)
        strip.points(stubbed)
    x_lo = min(min(d["x"] for d in s.n_row + s.p_row) for s in strips) - 0.3
    x_hi = max(s.end for s in strips) + 0.3

    # risers between strips, clear of the PMOS stubs where they land
    where = {}
    for index, strip in enumerate(strips):
        for net, x, _, _ in strip.found:
            if net not in RAILS.values():
                where.setdefault(net, {}).setdefault(index, []).append(x)
    crossing = {net: found for net, found in where.items() if len(found) > 1}
    risers = []
    ranked = ["clk1", "clk6", "clk7", "g1", "gb1", "pulse", "phib", "g0", "gb0", "rst_n"]
    for net in sorted(crossing, key=lambda n: ranked.index(n) if n in ranked else len(ranked)):
        found = crossing[net]
        reach = range(min(found), max(found) + 1)
        best = None
        x = x_lo - 2
        while x <= x_hi + 4:
            clear = all(abs(x - px) >= RISER_CLEAR for i in found for n, px, row, _ in strips[i].found if row == "p")
            clear = clear and all(abs(x - rx) >= RISER_PITCH for rx, rreach, _ in risers if set(rreach) & set(reach))
            if clear:
                cost = sum(max(0, min(xs) - x, x - max(xs)) for xs in found.values())
                if best is None or cost < best[0]:
                    best = (cost, x)
            x = round(x + 0.05, 3)
        risers.append((best[1], reach, net))
        for i in found:
            strips[i].risers[net] = best[1]

    # Every clk branch carries the wire of the longest one, tracks and riser
    # together, so that the equalising NMOS set the branch delays.
    clocks = [f"clk{k}" for k in range(1, 8)]
    extra = {}
    for _ in range(8):
        for strip in strips:
            strip.assign({net: v for net, v in extra.items() if net in strip.spans({}) and strip is strips[1]})
        stack(strips)
        lengths = clock_lengths(strips, clocks)
        longest = max(lengths.values())
        home, drawn = strips[1].spans({}), strips[1].track_spans
        extra = {net: max(drawn[net][1] - drawn[net][0] + longest - lengths[net], home[net][1] - home[net][0])
                 for net in clocks}
    figures = clock_lengths(strips, clocks)

    # strips, flipped alternately so that neighbours share a rail
    top = Drawing(CELL)
    for strip in strips:
        local = draw_strip(strip, x_lo, x_hi)
        for polygon in local.cell.polygons:
            shape = polygon.copy()
            if strip.flipped:
                shape.mirror((0, 0), (1, 0))
            shape.translate(0, strip.offset)
            top.cell.add(shape)

    # risers
    for x, reach, net in risers:
        ys = [strips[i].to_global(strips[i].track_y[net]) for i in reach if net in strips[i].track_y]
        top.box(MET3, x - 0.17, min(ys) - 0.17, x + 0.17, max(ys) + 0.17)

    # supply straps at the left end join the rails of the three strips
    strap_lo = min([x_lo] + [x - 0.6 for x, _, _ in risers])
    rails = {"vss": [strips[0].to_global(strips[0].vss_y), strips[1].to_global(strips[1].vss_y)],
             "vdd": [strips[0].to_global(strips[0].vdd_y), strips[2].to_global(strips[2].vdd_y)]}
    for k, (net, ys) in enumerate(rails.items()):
        x = strap_lo - 0.5 - 0.7 * k
        top.box(MET2, x - 0.15, min(ys) - 0.2, x + 0.15, max(ys) + 0.2)
        for y in ys:
            top.square(VIA, x, y, 0.15)
    for net, ys in rails.items():
        for y in {round(y, 3) for y in ys + [s.to_global(s.vss_y if net == "vss" else s.vdd_y) for s in strips]}:
            top.box(MET1, strap_lo - 1.6, y - 0.24, x_lo, y + 0.24)
        top.label(MET1, x_lo + 0.3, ys[0], net)

    # port labels, once each
    labelled = set()
    for strip in strips:
        for net, (a, b) in strip.track_spans.items():
            if net in ports and net not in labelled:
                top.label(MET1, a + 0.1, strip.to_global(strip.track_y[net]), net)
                labelled.add(net)
    missing = ports - labelled - set(RAILS.values())
    assert not missing, missing
    return top, figures


def stack(strips):
    """Offsets that put each strip's rail on its neighbour's."""
    y = 0.0
    for k, strip in enumerate(strips):
        if strip.flipped:
            strip.offset = y + strip.vdd_y if k % 2 else y + strip.vss_y
            y += strip.vdd_y - strip.vss_y
        else:
            strip.offset = y - strip.vss_y if k % 2 == 0 else y - strip.vdd_y
            y += strip.vdd_y - strip.vss_y


def clock_lengths(strips, clocks):
    lengths = {}
    for net in clocks:
        total, ys = 0.0, []
        for strip in strips:
            if net in strip.track_spans:
                a, b = strip.track_spans[net]
                total += b - a
                ys.append(strip.to_global(strip.track_y[net]))
        lengths[net] = total + (max(ys) - min(ys) if ys else 0.0)
    return lengths


if __name__ == "__main__":
    main()
